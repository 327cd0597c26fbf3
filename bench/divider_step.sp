Slodrop divider step, VDIV against its final value after a 1 ns VCORE step in the analog chain
.include $ROOT/bench/analog_fixture.inc

Vaon vaon 0 {vdd}

* from 1.80 V to 1.574 V, 50 mV under the typical falling threshold, once the
* timer has opened the mux; 6 us after the step is a dozen of the string's
* time constants, so that point stands for the final value
Vcore vcore_source 0 pwl(0 1.8 3u 1.8 3.001u 1.574)
Rcore vcore_source vcore 1
Vpd pd 0 0

.control
save v(xdut.vdiv)
tran 0.2n 9u
meas tran vdiv_final find v(xdut.vdiv) at=9u
meas tran vdiv_20 find v(xdut.vdiv) at=3.021u
meas tran vdiv_50 find v(xdut.vdiv) at=3.051u
meas tran vdiv_100 find v(xdut.vdiv) at=3.101u
meas tran vdiv_high max v(xdut.vdiv) from=3.003u to=3.101u
meas tran vdiv_low min v(xdut.vdiv) from=3.003u to=3.101u
let err_20ns_mv = (vdiv_20 - vdiv_final) * 1000
let err_50ns_mv = (vdiv_50 - vdiv_final) * 1000
let err_100ns_mv = (vdiv_100 - vdiv_final) * 1000
let err_high_mv = (vdiv_high - vdiv_final) * 1000
let err_low_mv = (vdiv_low - vdiv_final) * 1000
let vdiv_final_mv = vdiv_final * 1000
echo "vdiv_final_mv = $&vdiv_final_mv"
echo "err_20ns_mv = $&err_20ns_mv"
echo "err_50ns_mv = $&err_50ns_mv"
echo "err_100ns_mv = $&err_100ns_mv"
echo "err_high_mv = $&err_high_mv"
echo "err_low_mv = $&err_low_mv"
.endc
.end
