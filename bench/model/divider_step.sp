Slodrop model bench, divider step response in the analog chain
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/slodrop_analog.spice
.include @ROOT@/bench/model/chain.inc

* 100 mV down from 1.80 V keeps the comparator healthy, so the step sees only
* the divider loaded by the comparator's input
Vaon vaon 0 {vdd}
Vcore vcore_source 0 pwl(0 1.8 4u 1.8 4.001u 1.7)
Rcore vcore_source vcore 1

.control
save v(vcore) v(xdut.vdiv) v(rst_n)
set wr_singlescale
set wr_vecnames
tran 0.5n 8u 3.9u
wrdata divider_step v(vcore) v(xdut.vdiv) v(rst_n)
.endc
.end
