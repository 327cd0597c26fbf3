Slodrop falling and rising threshold at trim code 4, analog chain
.include $ROOT/bench/analog_fixture.inc

Vaon vaon 0 {vdd}
Vcore vcore_source 0 {vcore}
Rcore vcore_source vcore 1
Vpd pd 0 0

.control
* falling: sweep down from the healthy side, the state follows its branch
dc Vcore 1.75 1.50 -0.0002
let half = v(vaon)[0] / 2
set half = "$&half"
meas dc vfall when v(rst_n)=$half fall=1
set vfall = "$&vfall"

* rising: sweep up from the tripped side
dc Vcore 1.50 1.75 0.0002
meas dc vrise when v(rst_n)=$half rise=1

let vth_fall_mv = $vfall * 1000
let vth_rise_mv = vrise * 1000
let hyst_mv = vth_rise_mv - vth_fall_mv
echo "vth_fall_mv = $&vth_fall_mv"
echo "vth_rise_mv = $&vth_rise_mv"
echo "hyst_mv = $&hyst_mv"
.endc
.end
