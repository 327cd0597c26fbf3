* comparator, second stage and output block driven at VDIV, for the model bench
* The including deck sets vdiv_healthy, step_level, ramp_on, pulse_depth and pulse_width.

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
