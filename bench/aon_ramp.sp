Slodrop VAON ramp with VCORE already up, macro with the clock running and PD low
.include $ROOT/bench/macro_fixture.inc

* VAON ramps from 0 in 2 us, VCORE is up from the start
Vaon_ramp vaon_source 0 pwl(0 0 2u {vdd})
Raon vaon_source vaon 1

Vcore vcore_source 0 {vcore}
Rcore vcore_source vcore 1

Vpd pd_source 0 0
Rpd pd_source pd 1k

* Every flop starts at 1 with ready set. With VAON at 0 nothing resets the
* sequencer, so this is the state it reaches when VCORE has been up for a while.
.ic v(xdut.xsequencer.x_22_.a_1283_21#)=0 v(xdut.xsequencer.x_22_.a_1108_47#)={vcore} v(xdut.xsequencer.x_22_.a_543_47#)=0 v(xdut.xsequencer.x_22_.a_761_289#)={vcore}
.ic v(xdut.xsequencer.x_23_.a_1283_21#)=0 v(xdut.xsequencer.x_23_.a_1108_47#)={vcore} v(xdut.xsequencer.x_23_.a_543_47#)=0 v(xdut.xsequencer.x_23_.a_761_289#)={vcore}
.ic v(xdut.xsequencer.x_24_.a_1283_21#)=0 v(xdut.xsequencer.x_24_.a_1108_47#)={vcore} v(xdut.xsequencer.x_24_.a_543_47#)=0 v(xdut.xsequencer.x_24_.a_761_289#)={vcore}
.ic v(xdut.xsequencer.x_25_.a_1283_21#)=0 v(xdut.xsequencer.x_25_.a_1108_47#)={vcore} v(xdut.xsequencer.x_25_.a_543_47#)=0 v(xdut.xsequencer.x_25_.a_761_289#)={vcore}
.ic v(xdut.xsequencer.x_26_.a_1283_21#)=0 v(xdut.xsequencer.x_26_.a_1108_47#)={vcore} v(xdut.xsequencer.x_26_.a_543_47#)=0 v(xdut.xsequencer.x_26_.a_761_289#)={vcore}
.ic v(xdut.xsequencer.x_27_.a_1283_21#)=0 v(xdut.xsequencer.x_27_.a_1108_47#)={vcore} v(xdut.xsequencer.x_27_.a_543_47#)=0 v(xdut.xsequencer.x_27_.a_761_289#)={vcore}
.ic v(xdut.xsequencer.x_28_.a_1283_21#)=0 v(xdut.xsequencer.x_28_.a_1108_47#)={vcore} v(xdut.xsequencer.x_28_.a_543_47#)=0 v(xdut.xsequencer.x_28_.a_761_289#)={vcore}

.control
save v(vaon) v(rst_n) v(xdut.ready) v(xdut.seq_rst_n) v(xdut.xanalog.bias_ok)

* first ramp, VCORE at the corner's level
tran 0.5n 4u
let half = v(vaon)[length(time) - 1] / 2
let rst_n = v(rst_n)
meas tran healthy_preset_v find v(xdut.ready) at=0

* bias start is the last rise of BIAS_OK, so a glitch early in the ramp does not count
meas tran healthy_bias_start when v(xdut.xanalog.bias_ok)=$&half rise=last
meas tran healthy_ready_at_bias_v find v(xdut.ready) at=$&healthy_bias_start

* masked until the bias has started and the sequencer has counted 12 clocks
let count_end = healthy_bias_start + 1.2u
meas tran healthy_early_v max v(rst_n) from=0 to=$&count_end

* released within 2 us of the bias start, and high from then on
let above = (time gt healthy_bias_start) * (rst_n gt half)
let release = vecmin(time + (1 - above))
let healthy_release_us = (release - healthy_bias_start) * 1e6
let after = time gt release + 20n
let healthy_low_after_v = vecmin(rst_n + (1 - after) * 10)

let events_healthy = (healthy_preset_v lt 0.7) + (healthy_ready_at_bias_v gt 0.3)
let events_healthy = events_healthy + (healthy_early_v gt 0.3) + (healthy_release_us gt 2)
let events_healthy = events_healthy + (healthy_low_after_v lt half)
let healthy_bias_start_us = healthy_bias_start * 1e6
echo "healthy_bias_start_us = $&healthy_bias_start_us"
echo "healthy_early_v = $&healthy_early_v"
echo "healthy_release_us = $&healthy_release_us"
echo "healthy_low_after_v = $&healthy_low_after_v"
set events_healthy = $&events_healthy

* second ramp, VCORE at 1.57 V, 50 mV below the specified 1.62 V threshold, clock at the same level
alterparam vcore = 1.57
reset
tran 0.5n 4u
let half = v(vaon)[length(time) - 1] / 2
meas tran low_preset_v find v(xdut.ready) at=0
meas tran low_bias_start when v(xdut.xanalog.bias_ok)=$&half rise=last
meas tran low_ready_at_bias_v find v(xdut.ready) at=$&low_bias_start
meas tran low_rst_max_v max v(rst_n) from=0 to=4u
let events_low = (low_preset_v lt 0.7) + (low_ready_at_bias_v gt 0.3) + (low_rst_max_v gt 0.3)
let low_bias_start_us = low_bias_start * 1e6
echo "low_bias_start_us = $&low_bias_start_us"
echo "low_rst_max_v = $&low_rst_max_v"

let missed_events = $events_healthy + events_low
echo "missed_events = $&missed_events"
.endc
.end
