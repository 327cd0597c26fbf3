Slodrop wake-up after PD pulses of 10 ns to 3 us on the macro, VCORE healthy
.include $ROOT/bench/macro_fixture.inc

Vaon vaon 0 {vdd}
Vcore vcore_source 0 {vcore}
Rcore vcore_source vcore 1

* PD: high to 0.3 us, then pulses of 10 ns, 30 ns, 100 ns, 300 ns, 1 us and
* 3 us, each starting at least 2.5 us after the fall before it, so that the
* detector has woken and settled. A pulse rises over 1 ns from its start and
* falls over 1 ns from its start plus its width.
Vpd pd_source 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0
+ 2.8u 0 2.801u {vdd} 2.81u {vdd} 2.811u 0
+ 5.4u 0 5.401u {vdd} 5.43u {vdd} 5.431u 0
+ 8u 0 8.001u {vdd} 8.1u {vdd} 8.101u 0
+ 10.7u 0 10.701u {vdd} 11u {vdd} 11.001u 0
+ 13.6u 0 13.601u {vdd} 14.6u {vdd} 14.601u 0
+ 17.2u 0 17.201u {vdd} 20.2u {vdd} 20.201u 0)
Rpd pd_source pd 1k

.control
save v(rst_n) v(pd) v(vaon)
* 2 ns steps at most, as in the wakeup bench
tran 2n 22.8u
let half = v(vaon)[0] / 2
set half = "$&half"

* the wake from the first PD fall, after a PD held since the start
meas tran release0 when v(rst_n)=$half rise=1 from=0.301u
let wake_us_first = (release0 - 0.301u) * 1e6
echo "wake_us_first = $&wake_us_first"

* each pulse: rst_n low within it or just after, the wake from its fall, and
* rst_n held low from 20 ns after its start to 1.2 us after its fall
compose widths values 10 30 100 300 1000 3000
compose starts values 2.8u 5.4u 8u 10.7u 13.6u 17.2u
let wakes = vector(6)
let highs = vector(6)
let k = 0
while k lt 6
  let start = starts[k]
  let fall = start + widths[k] * 1n + 1n
  let early = start + 20n
  let late = fall + 1.2u
  let low_by = fall + 100n
  set start = "$&start"
  set fall = "$&fall"
  set early = "$&early"
  set late = "$&late"
  set low_by = "$&low_by"
  let width_ns = widths[k]
  set width = "$&width_ns"
  meas tran low_min min v(rst_n) from=$start to=$low_by
  if low_min gt $half
    echo "error: rst_n stayed high through the $width ns pulse"
    quit 1
  end
  * A failed meas keeps the value of the pulse before, so each release must
  * come after its own fall.
  let release = 0
  meas tran release when v(rst_n)=$half rise=1 from=$fall
  if release le $fall
    echo "error: no release after the $width ns pulse"
    quit 1
  end
  meas tran high max v(rst_n) from=$early to=$late
  let wakes[k] = (release - $fall) * 1e6
  let highs[k] = high
  let wake_us = wakes[k]
  echo "wake_us_pw$width = $&wake_us"
  let k = k + 1
end

let wake_max_us = vecmax(wakes)
let masked_max_v = vecmax(highs)
echo "wake_max_us = $&wake_max_us"
echo "masked_max_v = $&masked_max_v"
.endc
.end
