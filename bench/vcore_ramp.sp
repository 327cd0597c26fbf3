Slodrop sequencer reset on a slow VCORE ramp with the flops preset to a bad state
.include $ROOT/bench/macro_fixture.inc

Vaon vaon 0 {vdd}
Vpd pd 0 0

* VCORE rises from 1.0 V to the corner's level over 5 us. The clock follows VCORE
* so that no cell input is driven above its supply.
Vcore vcore_source 0 pwl(0 1.0 0.5u 1.0 5.5u {vcore})
Rcore vcore_source vcore 1
Vclk_unit clk_unit 0 pulse(0 1 37n 1n 1n 49n 100n)
Bclk clk_ramp 0 v = v(vcore) * v(clk_unit)
Rclk_ramp clk_ramp clk 1k

* every flop at 1 (ready set, count at 15, synchroniser passed) at 1.0 V, where the
* cells already hold state, so only the reset can clear them
.ic v(xdut.xsequencer.x_22_.a_1283_21#)=0 v(xdut.xsequencer.x_22_.a_1108_47#)=1.0 v(xdut.xsequencer.x_22_.a_543_47#)=0 v(xdut.xsequencer.x_22_.a_761_289#)=1.0
.ic v(xdut.xsequencer.x_23_.a_1283_21#)=0 v(xdut.xsequencer.x_23_.a_1108_47#)=1.0 v(xdut.xsequencer.x_23_.a_543_47#)=0 v(xdut.xsequencer.x_23_.a_761_289#)=1.0
.ic v(xdut.xsequencer.x_24_.a_1283_21#)=0 v(xdut.xsequencer.x_24_.a_1108_47#)=1.0 v(xdut.xsequencer.x_24_.a_543_47#)=0 v(xdut.xsequencer.x_24_.a_761_289#)=1.0
.ic v(xdut.xsequencer.x_25_.a_1283_21#)=0 v(xdut.xsequencer.x_25_.a_1108_47#)=1.0 v(xdut.xsequencer.x_25_.a_543_47#)=0 v(xdut.xsequencer.x_25_.a_761_289#)=1.0
.ic v(xdut.xsequencer.x_26_.a_1283_21#)=0 v(xdut.xsequencer.x_26_.a_1108_47#)=1.0 v(xdut.xsequencer.x_26_.a_543_47#)=0 v(xdut.xsequencer.x_26_.a_761_289#)=1.0
.ic v(xdut.xsequencer.x_27_.a_1283_21#)=0 v(xdut.xsequencer.x_27_.a_1108_47#)=1.0 v(xdut.xsequencer.x_27_.a_543_47#)=0 v(xdut.xsequencer.x_27_.a_761_289#)=1.0
.ic v(xdut.xsequencer.x_28_.a_1283_21#)=0 v(xdut.xsequencer.x_28_.a_1108_47#)=1.0 v(xdut.xsequencer.x_28_.a_543_47#)=0 v(xdut.xsequencer.x_28_.a_761_289#)=1.0

.control
save v(vcore) v(rst_n) v(vaon) v(xdut.seq_rst_n) v(xdut.ready)
tran 0.5n 8u
let half = v(vaon)[0] / 2

* the preset took, so the bench starts from the bad state
meas tran ready_preset_v find v(xdut.ready) at=0

* the sequencer reset releases once VCORE is high enough for the cells
meas tran release when v(xdut.seq_rst_n)=0.65 rise=1
meas tran release_vcore_v find v(vcore) at=$&release
meas tran ready_at_release_v find v(xdut.ready) at=$&release

* rst_n masked for the whole count after release, then released
let count_end = release + 1.2u
meas tran early_high_v max v(rst_n) from=0 to=$&count_end
meas tran rst_final_v find v(rst_n) at=8u

* wrong or missing events
let missed_events = (ready_preset_v lt 0.7) + (release_vcore_v lt 1.3) + (ready_at_release_v gt 0.3)
let missed_events = missed_events + (early_high_v gt 0.3) + (rst_final_v lt half)
echo "missed_events = $&missed_events"
.endc
.end
