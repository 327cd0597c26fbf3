Slodrop model bench, comparator, second stage and output block stepped at VDIV
.include @HEADER@
.include @NETLIST@

.param vdiv_healthy=@VDIV_HEALTHY@
.param step_level=0.55
.param ramp_on=1
.param pulse_depth=0
.param pulse_width=40n

Vaon vaon 0 {vdd}
Vcore vcore 0 {vcore}
Vpd pd 0 0
Vref vref_source 0 0.6
Rref vref_source vref 10k

* VDIV as the divider drives it at code 4: the source stands for the tap, with
* the tap's compensation capacitors behind the tap switch. Through 100 ohm the
* source holds the tap firmer than the string's hundreds of kilohms do, so the
* comparator's kick on the tap is understated here; the chain's own 50 mV step
* in the model bench shows what that costs.
Vdiv vdiv_source 0 pwl(0 {ramp_on*0.63 + (1-ramp_on)*vdiv_healthy} 2.5u {ramp_on*0.63 + (1-ramp_on)*vdiv_healthy}
+ 2.501u {ramp_on*0.63 + (1-ramp_on)*step_level} 278u {ramp_on*0.575 + (1-ramp_on)*step_level}
+ 283u {ramp_on*0.575 + (1-ramp_on)*step_level} 558u {ramp_on*0.63 + (1-ramp_on)*step_level})
Vpulse vdiv_source vdiv_pulse pwl(0 0 2.5u 0 2.501u {pulse_depth} {2.501u + pulse_width} {pulse_depth}
+ {2.502u + pulse_width} 0)
Rtap vdiv_pulse tap 100 $ small against the switch
Ctap tap 0 1.7p $ 0.74 pF top and 1.0 pF bottom compensation capacitors at tap 4
Rswitch tap vdiv 3k $ the tap switch's on-resistance, 2.5 to 3.3 kohm over the corners

Xbias vaon 0 pd pbias nbias bias_ok slodrop_bias
Xcomparator vaon 0 pd vdiv vref pbias gate_pa gate_nb slodrop_comparator
Xstage2 vaon 0 pd gate_pa gate_nb pbias vlow det slodrop_stage2
Xoutput vaon vcore 0 pd det ready bias_ok pbias vlow seq_rst_n rst_n slodrop_output

* ready high, loads as in the analog chain's fixture
Rready vcore ready 1k
Cseq seq_rst_n 0 20f
Crst rst_n 0 200f

* routing between blocks, copied from the analog chain's subcircuit, which
* cannot serve here because it holds the divider too
Cw_vdiv vdiv 0 5f
Cw_vref vref 0 5f
Cw_pbias pbias 0 20f
Cw_nbias nbias 0 5f
Cw_gate_pa gate_pa 0 5f
Cw_gate_nb gate_nb 0 5f
Cw_det det 0 5f
Cw_vlow vlow 0 5f
Cw_bias_ok bias_ok 0 5f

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
