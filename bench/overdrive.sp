Slodrop detection delay against overdrive, 1 ns steps from 1.80 V to 10 to 200 mV below the falling threshold
.include $ROOT/bench/analog_fixture.inc

Vaon vaon 0 {vdd}

* The first run ramps VCORE down at 0.5 mV/us to find this corner's falling
* threshold, as the delay bench does. Each later run steps from 1.80 V to one
* overdrive below it.
.param step_level=1.57
.param ramp_on=1
Vcore vcore_source 0 pwl(0 {ramp_on*1.76 + (1-ramp_on)*1.8} 3u {ramp_on*1.76 + (1-ramp_on)*1.8}
+ 3.001u {ramp_on*1.7595 + (1-ramp_on)*step_level} 483u {ramp_on*1.52 + (1-ramp_on)*step_level})
Rcore vcore_source vcore 1
Vpd pd 0 0

.control
save v(vcore) v(rst_n) v(vaon)

* this corner's falling threshold
tran 100n 483u
let half = v(vaon)[0] / 2
set half = "$&half"
meas tran vfall find v(vcore) when v(rst_n)=$half fall=1 from=3u
set vfall = "$&vfall"
let vth_fall_mv = vfall * 1000
echo "vth_fall_mv = $&vth_fall_mv"
destroy all
alterparam ramp_on = 0

* Each step comes after the bias and the comparator have settled, and the run
* goes on 1 us past it, over four times the slowest delay seen at 10 mV.
foreach overdrive 10 20 50 100 200
  let level = $vfall - $overdrive / 1000
  set level = "$&level"
  alterparam step_level = $level
  reset

  tran 0.2n 4u
  meas tran rst_before find v(rst_n) at=2.99u
  * rst_n's first fall after the step, so no start-up edge can stand in for it
  meas tran delay trig v(vcore) val=$vfall fall=1 targ v(rst_n) val=$half fall=1 td=3u
  if rst_before lt $half
    echo "rst_n was not released before the $overdrive mV step"
  else
    let delay_ns = delay * 1e9
    echo "delay_ns_od$overdrive = $&delay_ns"
  end

  * Every run's vectors go, so a failed measure can't leave the last step's value.
  destroy all
end
.endc
.end
