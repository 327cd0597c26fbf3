Slodrop falling and rising threshold at every trim code, analog chain

* the analog fixture's chain, with the trim pins driven from parameters
.include $ROOT/spice/slodrop_divider.spice
.include $ROOT/spice/slodrop_bias.spice
.include $ROOT/spice/slodrop_comparator.spice
.include $ROOT/spice/slodrop_stage2.spice
.include $ROOT/spice/slodrop_output.spice
.include $ROOT/spice/slodrop_analog.spice

Vref vref_source 0 0.6
Rref vref_source vref 10k

.param bit2=1 bit1=0 bit0=0
Vtrim2 trim2_source 0 {bit2 * vdd}
Rtrim2 trim2_source trim2 1k
Vtrim1 trim1_source 0 {bit1 * vdd}
Rtrim1 trim1_source trim1 1k
Vtrim0 trim0_source 0 {bit0 * vdd}
Rtrim0 trim0_source trim0 1k

Rready vcore ready 1k

Xdut vaon vcore 0 vref pd trim0 trim1 trim2 ready seq_rst_n rst_n slodrop_analog
Cseq seq_rst_n 0 20f
Crst rst_n 0 200f

Vaon vaon 0 {vdd}
Vpd pd 0 0

* down from vtop to vbottom at 0.5 mV/us, a 10 us hold, back up at the same rate
.param vtop=1.76 vbottom=1.52
.param ramp={(vtop - vbottom) / 500}
Vcore vcore_source 0 pwl(0 {vtop} 5e-6 {vtop} {5e-6 + ramp} {vbottom}
+ {15e-6 + ramp} {vbottom} {15e-6 + 2 * ramp} {vtop})
Rcore vcore_source vcore 1

.control
save v(vcore) v(rst_n) v(vaon)

* Code 4 runs first over the threshold bench's range. Tap k has 114 - k of the
* string's pieces below it against 110 for tap 4, so every other code ramps
* only through code 4's thresholds scaled by 110 / (114 - k), 30 mV either side.
foreach code 4 0 1 2 3 5 6 7
  let bit2 = floor($code / 4)
  let bit1 = floor($code / 2) - 2 * bit2
  let bit0 = $code - 2 * floor($code / 2)
  if $code eq 4
    let vtop = 1.76
    let vbottom = 1.52
  else
    let scale = 110 / (114 - $code)
    let vtop = $vrise4 * scale + 0.03
    let vbottom = $vfall4 * scale - 0.03
  end
  let ramp = (vtop - vbottom) / 500
  let ramp_end = 5e-6 + ramp
  let hold_end = 15e-6 + ramp
  let stop = 15e-6 + 2 * ramp
  set bit2 = "$&bit2"
  set bit1 = "$&bit1"
  set bit0 = "$&bit0"
  set vtop = "$&vtop"
  set vbottom = "$&vbottom"
  set ramp_end = "$&ramp_end"
  set hold_end = "$&hold_end"
  set stop = "$&stop"
  alterparam bit2 = $bit2
  alterparam bit1 = $bit1
  alterparam bit0 = $bit0
  alterparam vtop = $vtop
  alterparam vbottom = $vbottom
  reset

  tran 100n $stop
  let half = v(vaon)[0] / 2
  set half = "$&half"
  meas tran vfall find v(vcore) when v(rst_n)=$half fall=1 from=5u to=$ramp_end
  meas tran vrise find v(vcore) when v(rst_n)=$half rise=1 from=$hold_end to=$stop
  if $code eq 4
    set vfall4 = "$&vfall"
    set vrise4 = "$&vrise"
  end

  let vth_fall_mv = vfall * 1000
  let vth_rise_mv = vrise * 1000
  let hyst_mv = vth_rise_mv - vth_fall_mv
  echo "vth_fall_mv_code$code = $&vth_fall_mv"
  echo "vth_rise_mv_code$code = $&vth_rise_mv"
  echo "hyst_mv_code$code = $&hyst_mv"

  * Every run's vectors go, so a failed measure can't leave the last code's value.
  destroy all
end
.endc
.end
