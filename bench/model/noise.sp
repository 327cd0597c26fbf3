Slodrop model bench, input noise of the analog chain referred to VCORE
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/slodrop_analog.spice
.include @ROOT@/bench/model/chain.inc

.param guess=@GUESS@
Vaon vaon 0 {vdd}
Vcore vcore_source 0 dc {guess} ac 1
Rcore vcore_source vcore 1

* replica of the code-4 tap switch. The kit gives a fully-on nfet_g5v0d10v5
* negative thermal noise, so the model adds 4kT times the replica's
* on-resistance, referred to VCORE, to the spectrum itself.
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
echo "switch_ohm = $&r_on"
echo "kelvin = $&kelvin"
echo "ratio = $&ratio"

* the healthy branch's last point, from well above the threshold
* meas misplaces crossings on a falling sweep, so take the last healthy point.
* A lone point of the sweep can still land on the tripped branch well above
* the fold, and is passed over.
let half = v(vaon) / 2
set half = "$&half"
let sweep_stop = @GUESS@ - 0.015
dc Vcore 1.75 $&sweep_stop -0.0005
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
let vnoise = vfold + 0.001
let vnoise_mv = vnoise * 1000
echo "noise_vcore_mv = $&vnoise_mv"

* 1 mV above it, within a few mV of the threshold that a slow ramp finds
alter Vcore dc = $&vnoise
op
let noise_vlow = v(xdut.vlow)
let noise_out2 = v(xdut.xstage2.out2)
echo "noise_vlow = $&noise_vlow"
echo "noise_out2 = $&noise_out2"

set wr_singlescale
set wr_vecnames
noise v(xdut.xstage2.out2) Vcore dec 100 1 10meg
setplot previous
wrdata input_noise inoise_spectrum
.endc
.end
