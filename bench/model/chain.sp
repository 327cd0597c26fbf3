Slodrop model bench, analog chain stepped 50 mV below its own falling threshold
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/slodrop_analog.spice
.include @ROOT@/bench/model/chain.inc

* The first run ramps VCORE down at 0.5 mV/us through a window around the
* model's threshold, the second steps from 1.80 V to 50 mV below the threshold
* that the ramp found.
.param guess=@GUESS@
.param step_level=1.57
.param ramp_on=1
Vaon vaon 0 {vdd}
Vcore vcore_source 0 pwl(0 {ramp_on*(guess + 0.03) + (1-ramp_on)*1.8} 3u {ramp_on*(guess + 0.03) + (1-ramp_on)*1.8}
+ 3.001u {ramp_on*(guess + 0.0295) + (1-ramp_on)*step_level} 123u {ramp_on*(guess - 0.03) + (1-ramp_on)*step_level})
Rcore vcore_source vcore 1

.control
save v(vcore) v(rst_n) v(vaon)
set wr_singlescale
set wr_vecnames

tran 100n 123u
let half = v(vaon)[0] / 2
set half = "$&half"
meas tran vfall find v(vcore) when v(rst_n)=$half fall=1 from=3u
let vth_fall_mv = vfall * 1000
echo "chain_vth_fall_mv = $&vth_fall_mv"
let level = vfall - 0.05
set level = "$&level"
alterparam step_level = $level
alterparam ramp_on = 0
reset

* The model bench reads the delay from the waveform.
tran 0.5n 3.4u
wrdata chain_step v(vcore) v(rst_n)
.endc
.end
