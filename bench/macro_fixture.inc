* macro fixture: reference, trim code 4, clock and load
* The bench itself drives VAON, VCORE and PD (nodes vaon, vcore, pd).

* Configurations that list a block as a cell swap in their own copy of it.
.include $ROOT/spice/slodrop_divider.spice
.include $ROOT/spice/slodrop_bias.spice
.include $ROOT/spice/slodrop_comparator.spice
.include $ROOT/spice/slodrop_stage2.spice
.include $ROOT/spice/slodrop_output.spice
.include $ROOT/spice/slodrop_sequencer.spice
.include $ROOT/spice/slodrop_analog.spice
.include $ROOT/spice/slodrop.spice

Vref vref_source 0 0.6
Rref vref_source vref 10k

* trim code 4
Rtrim2 vaon trim2 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

* 10 MHz bench clock
Vclk clk_source 0 pulse(0 {vcore} 37n 1n 1n 49n 100n)
Rclk clk_source clk 1k

Xdut vaon vcore 0 vref clk pd trim0 trim1 trim2 rst_n slodrop
Crst rst_n 0 200f
