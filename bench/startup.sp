Slodrop start-up: PD falling and VAON ramps of 1 us and 10 us, analog chain
.include $ROOT/bench/analog_fixture.inc

* VAON: steady, then off and ramped up in 1 us (7-8 us) and in 10 us (14-24 us)
Vaon_ramp vaon_source 0 pwl(0 {vdd} 5u {vdd} 5.1u 0 7u 0 8u {vdd} 12u {vdd} 12.1u 0 14u 0 24u {vdd})
Raon vaon_source vaon 1

Vcore vcore_source 0 {vcore}
Rcore vcore_source vcore 1

* PD falls at 1 us
Vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rpd pd_source pd 1k

.control
tran 2n 27u

* settled once the mirror gates are within 2 mV, which is under 5% of the
* bias current at any overdrive, and the battery nodes within 5% of final
let pbias = v(vaon) - v(xdut.pbias)
let nbias = v(xdut.nbias)
let battery_a = v(xdut.xcomparator.battery_a)
let battery_b = v(xdut.xcomparator.battery_b)

compose starts values 1.001u 8u 24u
compose ends values 5u 12u 27u
let settle_each = vector(3)
let k = 0
while k lt 3
  let t0 = starts[k]
  let t1 = ends[k]
  let window = (time gt t0) * (time lt t1)
  let at_end = (time ge t1 - 10n) * (time le t1)
  let pbias_final = vecmax(pbias * at_end)
  let nbias_final = vecmax(nbias * at_end)
  let battery_a_final = vecmax(battery_a * at_end)
  let battery_b_final = vecmax(battery_b * at_end)
  let off = (abs(pbias - pbias_final) gt 2m) + (abs(nbias - nbias_final) gt 2m)
  let off = off + (abs(battery_a - battery_a_final) gt 0.05 * battery_a_final)
  let off = off + (abs(battery_b - battery_b_final) gt 0.05 * battery_b_final)
  let last_off = vecmax(time * window * (off gt 0))
  let settle_each[k] = (last_off gt t0) * (last_off - t0)
  let k = k + 1
end

let settle_us = vecmax(settle_each) * 1e6
let settle_pd_us = settle_each[0] * 1e6
let settle_fast_ramp_us = settle_each[1] * 1e6
let settle_slow_ramp_us = settle_each[2] * 1e6
echo "settle_pd_us = $&settle_pd_us"
echo "settle_fast_ramp_us = $&settle_fast_ramp_us"
echo "settle_slow_ramp_us = $&settle_slow_ramp_us"
echo "settle_us = $&settle_us"
.endc
.end
