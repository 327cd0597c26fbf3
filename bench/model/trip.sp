Slodrop model bench, comparator trip levels on a slow ramp at VDIV
.include @HEADER@
.include @NETLIST@

.param vdiv_healthy=@VDIV_HEALTHY@
.param step_level=0.55
.param ramp_on=1
.param pulse_depth=0
.param pulse_width=40n

.include @ROOT@/bench/model/comparator.inc

.control
save v(vdiv) v(rst_n) v(vaon)

* the comparator deck's first run: 0.2 mV/us at VDIV, down and then up
tran 100n 558u
let half = v(vaon)[0] / 2
set half = "$&half"
meas tran vdiv_fall find v(vdiv) when v(rst_n)=$half fall=1 from=2.5u to=278u
meas tran vdiv_rise find v(vdiv) when v(rst_n)=$half rise=1 from=283u to=558u
let vdiv_fall_mv = vdiv_fall * 1000
let vdiv_rise_mv = vdiv_rise * 1000
echo "vdiv_fall_mv = $&vdiv_fall_mv"
echo "vdiv_rise_mv = $&vdiv_rise_mv"
.endc
.end
