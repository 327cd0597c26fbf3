Slodrop power-down supply currents, macro, clock running
.include $ROOT/bench/macro_fixture.inc

Vaon vaon 0 {vdd}
Vcore vcore_source 0 {vcore}
Rcore vcore_source vcore 1
Vpd pd_source 0 {vdd}
Rpd pd_source pd 1k

.control
* a transient, because a failed operating point would pass for one silently
tran 1n 6u
meas tran iaon avg i(Vaon) from=4u to=6u
meas tran icore avg i(Vcore) from=4u to=6u
meas tran rst_pd max v(rst_n) from=1u to=6u
let iaon_pd_na = -iaon * 1e9
let icore_pd_na = -icore * 1e9
echo "rst_pd_v = $&rst_pd"
echo "iaon_pd_na = $&iaon_pd_na"
echo "icore_pd_na = $&icore_pd_na"
.endc
.end
