Slodrop falling and rising threshold at trim code 4, analog chain
.include $ROOT/bench/analog_fixture.inc

* A .dc sweep falls back to gmin stepping at every point here, which loses the
* latched state and with it the hysteresis. Ramps keep the state instead.
* At 0.5 mV/us the comparator lags by under 1 mV at VCORE. A fast ramp at
* 5 mV/us first finds each edge within a few mV, late, and a slow ramp then
* reads it, from 20 mV before that edge to 5 mV past it.
* Each run holds vstart for 5 us, runs fast to vslow and slowly to vstop.
.param vstart=1.76 vslow=1.52 vstop=1.52
.param fast_end={5e-6 + abs(vstart - vslow) / 5e3}
.param slow_end={fast_end + max(abs(vslow - vstop) / 500, 1e-6)}
Vaon vaon 0 {vdd}
Vcore vcore_source 0 pwl(0 {vstart} 5e-6 {vstart} {fast_end} {vslow} {slow_end} {vstop})
Rcore vcore_source vcore 1
Vpd pd 0 0

.control
save v(vcore) v(rst_n) v(vaon)

* fast, down from above both thresholds and up from below both
set vtop = 1.76
set vbottom = 1.52
foreach down 1 0
  if $down eq 1
    set edge = fall
    alterparam vstart = $vtop
    alterparam vslow = $vbottom
    alterparam vstop = $vbottom
  else
    set edge = rise
    alterparam vstart = $vbottom
    alterparam vslow = $vtop
    alterparam vstop = $vtop
  end
  reset
  tran 100n 60u
  let half = v(vaon)[0] / 2
  set half = "$&half"
  * only after the 5 us hold, so a start-up edge can't stand in for it
  meas tran coarse find v(vcore) when v(rst_n)=$half $edge=1 from=5u to=60u
  set coarse_$edge = "$&coarse"
  destroy all
end

* slow, over each edge that the fast ramps found
foreach down 1 0
  if $down eq 1
    set edge = fall
    let vslow = $coarse_fall + 0.020
    let vstop = $coarse_fall - 0.005
    let vstart = $vtop
  else
    set edge = rise
    let vslow = $coarse_rise - 0.020
    let vstop = $coarse_rise + 0.005
    let vstart = $vbottom
  end
  let fast_end = 5e-6 + abs(vstart - vslow) / 5e3
  let slow_end = fast_end + abs(vslow - vstop) / 500
  set vstart = "$&vstart"
  set vslow = "$&vslow"
  set vstop = "$&vstop"
  set fast_end = "$&fast_end"
  set slow_end = "$&slow_end"
  alterparam vstart = $vstart
  alterparam vslow = $vslow
  alterparam vstop = $vstop
  reset
  tran 100n $slow_end
  let half = v(vaon)[0] / 2
  set half = "$&half"
  * each edge only within its own slow ramp
  meas tran fine find v(vcore) when v(rst_n)=$half $edge=1 from=$fast_end to=$slow_end
  set vth_$edge = "$&fine"
  destroy all
end

let vth_fall_mv = $vth_fall * 1000
let vth_rise_mv = $vth_rise * 1000
let hyst_mv = vth_rise_mv - vth_fall_mv
echo "vth_fall_mv = $&vth_fall_mv"
echo "vth_rise_mv = $&vth_rise_mv"
echo "hyst_mv = $&hyst_mv"
.endc
.end
