Slodrop masking with VCORE absent or ramping, VAON ramping and PD toggling, macro
.include $ROOT/bench/macro_fixture.inc

* VAON: up in 2 us from 0, down and up again in 1 us with VCORE absent at 14 us
Vaon_ramp vaon_source 0 pwl(0 0 0.1u 0 2.1u {vdd} 14u {vdd} 15u 0 16u 0 17u {vdd})
Raon vaon_source vaon 1

* PD toggles at 2.5 and 3.5 us while VCORE is absent
Vpd pd_source 0 pwl(0 0 2.5u 0 2.501u {vdd} 3.5u {vdd} 3.501u 0)
Rpd pd_source pd 1k

* VCORE: ramps up over 4 us from 5 us, falls to 0 over 1 us from 12 us
Vcore vcore_source 0 pwl(0 0 5u 0 9u {vcore} 12u {vcore} 13u 0)
Rcore vcore_source vcore 1

.control
* 2 ns steps at most: 0.5 ns steps read the same masked level to 0.1 mV at tt
tran 2n 18u

* masked: VCORE absent, then ramping up to 1.58 V, below every falling threshold
meas tran vcore_up when v(vcore)=1.58 rise=1
meas tran high_rising max v(rst_n) from=0 to=$&vcore_up

* masked again from 100 ns after VCORE falls through 1.58 V, through the VAON cycle
meas tran vcore_down when v(vcore)=1.58 fall=1
let masked_again = vcore_down + 100n
meas tran high_falling max v(rst_n) from=$&masked_again to=18u
compose highs values $&high_rising $&high_falling
let rst_max_v = vecmax(highs)

* VAON current with VCORE absent and PD low, from 100 ns after the VDIV hold
* that follows PD falling at 3.5 us ends, until VCORE starts at 5 us
let hold_on = (time gt 3.5u) * (time lt 5u) * (v(xdut.xanalog.xdivider.pre) gt 0.9 * v(vaon))
let hold_end = vecmax(time * hold_on)
if hold_end le 3.5u
  echo "error: no VDIV hold after PD falls"
  quit 1
end
let absent_from = hold_end + 100n
let hold_end_us = hold_end * 1e6
echo "hold_end_us = $&hold_end_us"
meas tran iaon_absent avg i(Vaon_ramp) from=$&absent_from to=5u
let iaon_absent_ua = -iaon_absent * 1e6

* released between the two masked windows, so the bench saw an active state
meas tran rst_active max v(rst_n) from=$&vcore_up to=12u
echo "rst_active_v = $&rst_active"
echo "iaon_absent_ua = $&iaon_absent_ua"
echo "rst_max_v = $&rst_max_v"
.endc
.end
