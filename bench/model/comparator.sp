Slodrop model bench, comparator, second stage and output block stepped at VDIV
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
set wr_singlescale
set wr_vecnames

* trip levels on a ramp of 0.2 mV/us at VDIV
tran 100n 558u
let half = v(vaon)[0] / 2
set half = "$&half"
meas tran vdiv_fall find v(vdiv) when v(rst_n)=$half fall=1 from=2.5u to=278u
meas tran vdiv_rise find v(vdiv) when v(rst_n)=$half rise=1 from=283u to=558u
let vdiv_fall_mv = vdiv_fall * 1000
let vdiv_rise_mv = vdiv_rise * 1000
echo "vdiv_fall_mv = $&vdiv_fall_mv"
echo "vdiv_rise_mv = $&vdiv_rise_mv"
set vdiv_fall = "$&vdiv_fall"
alterparam ramp_on = 0

* steps from the healthy level to below the trip, overdrive in mV at VDIV
* The model bench reads the delays from the waveforms.
foreach overdrive @OVERDRIVES@
  let level = $vdiv_fall - $overdrive / 1000
  set level = "$&level"
  alterparam step_level = $level
  reset
  tran 0.5n 3.2u
  wrdata step_$overdrive v(vdiv) v(rst_n)
end

* pulses from the healthy level, @PULSE_OVERDRIVE@ mV below the trip, width in ns
let depth = @VDIV_HEALTHY@ - $vdiv_fall + @PULSE_OVERDRIVE@ / 1000
set depth = "$&depth"
alterparam step_level = @VDIV_HEALTHY@
alterparam pulse_depth = $depth
foreach width @PULSE_WIDTHS@
  let seconds = $width * 1e-9
  set seconds = "$&seconds"
  alterparam pulse_width = $seconds
  reset
  tran 0.5n 3.0u
  wrdata pulse_$width v(vdiv) v(rst_n)
end
.endc
.end
