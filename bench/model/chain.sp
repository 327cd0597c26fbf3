Slodrop model bench, analog chain stepped 50 mV below its own falling threshold
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/slodrop_analog.spice
.include @ROOT@/bench/model/chain.inc

* The first run starts at 1.80 V, above every rising threshold, so the chain
* starts healthy. VCORE then slews in 1 us to 30 mV above the model's threshold
* and ramps down at 0.5 mV/us to 30 mV below it. The second run steps from
* 1.80 V to 50 mV below the threshold that the ramp found, at 4 us. Short
* droops follow, which the model has not seen either.
.param guess=@GUESS@
.param step_level=1.57
.param ramp_on=1
.param droop_depth=0
.param droop_width=40n
Vaon vaon 0 {vdd}
Vcore vcore_source 0 pwl(0 1.8 3u 1.8
+ 4u {ramp_on*(guess + 0.03) + (1-ramp_on)*1.8} 4.001u {ramp_on*(guess + 0.03) + (1-ramp_on)*step_level}
+ 124u {ramp_on*(guess - 0.03) + (1-ramp_on)*step_level})
Vdroop vcore_source vcore_droop pwl(0 0 3u 0 3.005u {droop_depth} {3.005u + droop_width} {droop_depth}
+ {3.01u + droop_width} 0)
Rcore vcore_droop vcore 1

.control
save v(vcore) v(rst_n) v(vaon)
set wr_singlescale
set wr_vecnames

tran 100n 124u
let half = v(vaon)[0] / 2
set half = "$&half"
meas tran vfall find v(vcore) when v(rst_n)=$half fall=1 from=4u
let vth_fall_mv = vfall * 1000
echo "chain_vth_fall_mv = $&vth_fall_mv"
let level = vfall - 0.05
set level = "$&level"
set vfall = "$&vfall"
alterparam step_level = $level
alterparam ramp_on = 0
reset

* The model bench reads the delay from the waveform.
tran 0.5n 4.4u
wrdata chain_step v(vcore) v(rst_n)

* short droops 100 mV below the threshold, 5 ns edges, width in ns
let depth = 1.8 - $vfall + 0.1
set depth = "$&depth"
alterparam step_level = 1.8
alterparam droop_depth = $depth
foreach width @DROOP_WIDTHS@
  let seconds = $width * 1e-9
  set seconds = "$&seconds"
  alterparam droop_width = $seconds
  reset
  tran 0.5n 3.4u 2.9u
  wrdata droop_$width v(vcore) v(rst_n)
end
.endc
.end
