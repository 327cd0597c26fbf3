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

* At the default iteration limit a step of the sweep falls back to gmin
* stepping, which lands on the tripped branch as soon as it exists, 28 mV above
* the falling threshold. With more iterations the sweep stays healthy.
.options itl1=500 itl2=500

.control
op
let r_on = 0.01 / abs(i(Vrsw_drain))
let kelvin = v(temp_c) + 273.15
let ratio = v(xdut.vdiv) / v(vcore)
let switch_v2 = 4 * 1.380649e-23 * kelvin * r_on * 1e7 / (ratio * ratio)
set switch_v2 = "$&switch_v2"
let switch_kohm = r_on / 1000
echo "switch_kohm = $&switch_kohm"

* the healthy branch's last point on the way down
* meas misplaces crossings on a falling sweep, so take the last healthy point.
* A lone point of the sweep can still land on the tripped branch well above
* the fold, and is passed over.
let half = v(vaon) / 2
set half = "$&half"
dc Vcore 1.75 1.50 -0.0005
let healthy = v(xdut.vlow) lt $half
let index = vector(length(healthy))
let last = vecmax(healthy * index)
set last = "$&last"
let fold_found = last lt length(healthy) - 1
set fold_found = "$&fold_found"
echo "fold_found = $fold_found"
let vfold = v(vcore_source)[$last]
let vfold_mv = vfold * 1000
echo "fold_vcore_mv = $&vfold_mv"

* 1 mV above it, within a few mV of the threshold that a slow ramp finds
let vnoise = vfold + 0.001
alter Vcore dc = $&vnoise
op
let noise_vlow = v(xdut.vlow)
echo "noise_vlow = $&noise_vlow"
* no figure from the tripped branch, or without a fold
if noise_vlow gt $half
  echo "the noise operating point is on the tripped branch"
else
  if $fold_found eq 0
    echo "the sweep found no fold of the healthy branch"
  else
    noise v(xdut.xstage2.out2) Vcore dec 100 1 10meg
    * the current plot is the integrated one
    let switch_uvrms = sqrt($switch_v2) * 1e6
    let vn_uvrms = sqrt(inoise_total * inoise_total + $switch_v2) * 1e6
    echo "switch_uvrms = $&switch_uvrms"
    echo "vn_uvrms = $&vn_uvrms"
  end
end
.endc
.end
