Slodrop input noise referred to VCORE, .noise at the falling threshold, analog chain
.include $ROOT/bench/analog_fixture.inc

Vaon vaon 0 {vdd}
Vcore vcore_source 0 dc {vcore} ac 1
Rcore vcore_source vcore 1
Vpd pd 0 0

* keep the healthy branch, hysteresis off, when the operating point is solved
.nodeset v(xdut.vlow)=0

.control
* where OUT2 crosses mid-supply on the way down, before the Schmitt flips
dc Vcore 1.75 1.50 -0.0002
let half = v(vaon)[0] / 2
set half = "$&half"
meas dc vmid when v(xdut.out2)=$half rise=1
alter Vcore dc = $&vmid

noise v(xdut.out2) Vcore dec 20 1 10meg
setplot noise2
let vn_uvrms = inoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
