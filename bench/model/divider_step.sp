Slodrop model bench, divider step response in the analog chain
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/slodrop_analog.spice

* 100 mV down from 1.80 V keeps the comparator healthy, so the step sees only
* the divider loaded by the comparator's input
Vaon vaon 0 {vdd}
Vcore vcore_source 0 pwl(0 1.8 4u 1.8 4.001u 1.7)
Rcore vcore_source vcore 1
Vpd pd 0 0
Vref vref_source 0 0.6
Rref vref_source vref 10k

* trim code 4, ready follows VCORE
Rtrim2 vaon trim2 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k
Rready vcore ready 1k

Xdut vaon vcore 0 vref pd trim0 trim1 trim2 ready seq_rst_n rst_n slodrop_analog
Cseq seq_rst_n 0 20f
Crst rst_n 0 200f

.control
save v(vcore) v(xdut.vdiv) v(rst_n)
set wr_singlescale
set wr_vecnames
tran 0.5n 8u 3.9u
wrdata divider_step v(vcore) v(xdut.vdiv) v(rst_n)
.endc
.end
