Slodrop droop record on the macro: wake-up, shallow droop, deep droop, recovery
.include $ROOT/bench/macro_fixture.inc

Vaon vaon 0 {vdd}

* wake at 0.3 us, shallow droop to 1.66 V at 3 us, deep droop to 1.50 V at 5 us
Vcore vcore_source 0 pwl(0 {vcore} 3u {vcore} 3.01u 1.66 4u 1.66 4.01u {vcore}
+ 5u {vcore} 5.01u 1.50 6u 1.50 6.01u {vcore})
Rcore vcore_source vcore 1
Vpd pd_source 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)
Rpd pd_source pd 1k

.control
tran 0.5n 7.2u
let half = v(vaon)[0] / 2

* released within 2 us of PD falling
meas tran rst_woken find v(rst_n) at=2.3u
let missed_wake = rst_woken lt half

* shallow droop stays above every falling threshold and must not trip
meas tran rst_shallow min v(rst_n) from=2.9u to=4.9u
let missed_shallow = rst_shallow lt half

* deep droop: low within 100 ns of VCORE crossing 1.62 V, and held low
meas tran deep_cross when v(vcore)=1.62 fall=1
let deadline = deep_cross + 100n
meas tran rst_deadline find v(rst_n) at=$&deadline
meas tran rst_held max v(rst_n) from=$&deadline to=6.0u
let missed_detect = rst_deadline gt half
let missed_hold = rst_held gt half

* recovery: released again within 1 us of VCORE returning
meas tran rst_recovered find v(rst_n) at=7.0u
let missed_recovery = rst_recovered lt half

let missed_events = missed_wake + missed_shallow + missed_detect + missed_hold + missed_recovery
echo "missed_events = $&missed_events"

* waveform for the datasheet plot
set wr_singlescale
wrdata droop_wave.txt v(vcore) v(rst_n)
.endc
.end
