Slodrop input noise referred to VCORE, .noise at the falling threshold, analog chain
.include $ROOT/bench/analog_fixture.inc

Vaon vaon 0 {vdd}
Vcore vcore_source 0 dc {vcore} ac 1
Rcore vcore_source vcore 1
Vpd pd 0 0

* replica of the code-4 tap switch. The kit gives a fully-on nfet_g5v0d10v5
* negative thermal noise, so the deck adds 4kT times the replica's on-resistance
* to the integrated figure itself.
Vrsw_gate rsw_gate 0 {vdd}
Vrsw_source rsw_source 0 0.6
Vrsw_drain rsw_drain 0 0.61
XRsw rsw_drain rsw_gate rsw_source 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Btemp temp_c 0 v = temper

* keep the healthy branch, hysteresis off, when the operating point is solved
.nodeset v(xdut.vlow)=0

.control
op
let r_on = 0.01 / abs(i(Vrsw_drain))
let kelvin = v(temp_c) + 273.15
let ratio = v(xdut.vdiv) / v(vcore)
let switch_v2 = 4 * 1.380649e-23 * kelvin * r_on * 1e7 / (ratio * ratio)
set switch_v2 = "$&switch_v2"
let switch_kohm = r_on / 1000
echo "switch_kohm = $&switch_kohm"

* where OUT2 crosses mid-supply on the way down, before the Schmitt flips
dc Vcore 1.75 1.50 -0.0002
let half = v(vaon)[0] / 2
set half = "$&half"
meas dc vmid when v(xdut.out2)=$half rise=1
alter Vcore dc = $&vmid

noise v(xdut.out2) Vcore dec 20 1 10meg
setplot noise2
let switch_uvrms = sqrt($switch_v2) * 1e6
let vn_uvrms = sqrt(inoise_total * inoise_total + $switch_v2) * 1e6
echo "switch_uvrms = $&switch_uvrms"
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
