* analog chain fixture: reference, trim code 4, ready and loads
* The bench itself drives VAON, VCORE and PD (nodes vaon, vcore, pd).

* Configurations that list a block as a cell swap in their own copy of it.
.include $ROOT/spice/slodrop_divider.spice
.include $ROOT/spice/slodrop_bias.spice
.include $ROOT/spice/slodrop_comparator.spice
.include $ROOT/spice/slodrop_stage2.spice
.include $ROOT/spice/slodrop_output.spice
.include $ROOT/spice/slodrop_analog.spice

Vref vref_source 0 0.6
Rref vref_source vref 10k

* trim code 4
Rtrim2 vaon trim2 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

* no sequencer here, so ready follows VCORE
Rready vcore ready 1k

Xdut vaon vcore 0 vref pd trim0 trim1 trim2 ready seq_rst_n rst_n slodrop_analog
Cseq seq_rst_n 0 20f
Crst rst_n 0 200f
