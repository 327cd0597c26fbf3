Slodrop active power, VAON and VCORE together, macro with the clock running
.include $ROOT/bench/macro_fixture.inc

Vaon vaon 0 {vdd}
Vcore vcore_source 0 {vcore}
Rcore vcore_source vcore 1
Vpd pd_source 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)
Rpd pd_source pd 1k

.control
tran 0.5n 5u
let half = v(vaon)[0] / 2
meas tran rst_active min v(rst_n) from=3u to=5u
if rst_active lt half
  echo "rst_n was not released in the averaging window"
  quit 1
end

* averaged over 20 clock periods once released
let paon = -v(vaon) * i(Vaon)
let pcore = -v(vcore_source) * i(Vcore)
meas tran paon_avg avg paon from=3u to=5u
meas tran pcore_avg avg pcore from=3u to=5u
let power_uw = (paon_avg + pcore_avg) * 1e6
let paon_uw = paon_avg * 1e6
let pcore_uw = pcore_avg * 1e6
echo "paon_uw = $&paon_uw"
echo "pcore_uw = $&pcore_uw"
echo "power_uw = $&power_uw"
.endc
.end
