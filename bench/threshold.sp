Slodrop falling and rising threshold at trim code 4, analog chain
.include $ROOT/bench/analog_fixture.inc

* A .dc sweep falls back to gmin stepping at every point here, which loses the
* latched state and with it the hysteresis. A slow ramp keeps the state instead.
* At 0.5 mV/us the comparator lags by under 1 mV at VCORE.
Vaon vaon 0 {vdd}
Vcore vcore_source 0 pwl(0 1.76 5u 1.76 485u 1.52 495u 1.52 975u 1.76)
Rcore vcore_source vcore 1
Vpd pd 0 0

.control
save v(vcore) v(rst_n) v(vaon)
tran 100n 975u

let half = v(vaon)[0] / 2
set half = "$&half"
* each edge only within its own ramp, so a start-up edge can't stand in for it
meas tran vfall find v(vcore) when v(rst_n)=$half fall=1 from=5u to=485u
meas tran vrise find v(vcore) when v(rst_n)=$half rise=1 from=495u to=975u

let vth_fall_mv = vfall * 1000
let vth_rise_mv = vrise * 1000
let hyst_mv = vth_rise_mv - vth_fall_mv
echo "vth_fall_mv = $&vth_fall_mv"
echo "vth_rise_mv = $&vth_rise_mv"
echo "hyst_mv = $&hyst_mv"
.endc
.end
