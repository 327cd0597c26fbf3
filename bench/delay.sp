Slodrop detection delay, 1 ns step from 1.80 V to 50 mV below the falling threshold
.include $ROOT/bench/analog_fixture.inc

Vaon vaon 0 {vdd}

.param step_level=1.57
Vcore vcore_source 0 pwl(0 1.8 3u 1.8 3.001u {step_level})
Rcore vcore_source vcore 1
Vpd pd 0 0

.control
* this corner's falling threshold
dc Vcore 1.75 1.50 -0.0002
let half = v(vaon)[0] / 2
set half = "$&half"
meas dc vfall when v(rst_n)=$half fall=1
set vfall = "$&vfall"
let level = vfall - 0.05
alterparam step_level = $&level
reset

* step after the bias and the comparator have settled
tran 0.2n 3.4u
meas tran rst_before find v(rst_n) at=2.99u
if rst_before lt $half
  echo "rst_n was not released before the step"
  quit 1
end
meas tran delay trig v(vcore) val=$vfall fall=1 targ v(rst_n) val=$half fall=1
let delay_ns = delay * 1e9
let vth_fall_mv = $vfall * 1000
echo "vth_fall_mv = $&vth_fall_mv"
echo "delay_ns = $&delay_ns"
.endc
.end
