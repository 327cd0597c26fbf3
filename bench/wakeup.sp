Slodrop wake-up on the macro: PD pulses, wake below the threshold, VCORE back after PD
.include $ROOT/bench/macro_fixture.inc

Vaon vaon 0 {vdd}

* PD: high to 0.3 us, 50 ns pulse at 3 us, 5 us pulse at 6 us, then two held wakes
Vpd pd_source 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0
+ 3u 0 3.001u {vdd} 3.05u {vdd} 3.051u 0
+ 6u 0 6.001u {vdd} 11u {vdd} 11.001u 0
+ 14u 0 14.001u {vdd} 15u {vdd} 15.001u 0
+ 20u 0 20.001u {vdd} 21u {vdd} 21.001u 0)
Rpd pd_source pd 1k

* VCORE: 1.57 V from 14.5 to 18 us, absent from 20.5 us, ramps back over 1 us after 22 us
Vcore vcore_source 0 pwl(0 {vcore} 14.5u {vcore} 14.501u 1.57 18u 1.57 18.001u {vcore}
+ 20.5u {vcore} 20.501u 0 22u 0 23u {vcore})
Rcore vcore_source vcore 1

.control
* 2 ns steps at most: the figures are microseconds and the masked level,
* which 0.5 ns steps read the same to 0.1 mV at tt
tran 2n 25.5u
let half = v(vaon)[0] / 2

* wake-up times from each PD fall
meas tran release1 when v(rst_n)=$&half rise=1 from=0.3u
meas tran release2 when v(rst_n)=$&half rise=1 from=3.05u
meas tran release3 when v(rst_n)=$&half rise=1 from=11u
let wake1 = release1 - 0.301u
let wake2 = release2 - 3.051u
let wake3 = release3 - 11.001u
compose wakes values $&wake1 $&wake2 $&wake3
let wake_us = vecmax(wakes) * 1e6

* masked: PD high and the count after it, a wake below the threshold, VCORE absent and returning
meas tran high1 max v(rst_n) from=0 to=1.5u
meas tran high2 max v(rst_n) from=3.02u to=4.25u
meas tran high3 max v(rst_n) from=6.02u to=12.2u
meas tran high4 max v(rst_n) from=14.02u to=18u
meas tran high5 max v(rst_n) from=20.02u to=23.9u
compose highs values $&high1 $&high2 $&high3 $&high4 $&high5
let masked_max_v = vecmax(highs)

* released again once VCORE is back and counted
meas tran rst_final find v(rst_n) at=25.5u
echo "rst_final_v = $&rst_final"
echo "wake_us = $&wake_us"
echo "masked_max_v = $&masked_max_v"

* waveform for the datasheet plot, resampled on a 10 ns grid
set run = $curplot
setplot new
let time = vector(2551) * 10n
setscale time
let pd = interpolate({$run}.v(pd))
let vcore = interpolate({$run}.v(vcore))
let rst_n = interpolate({$run}.v(rst_n))
set wr_singlescale
wrdata wakeup_wave.txt pd vcore rst_n
.endc
.end
