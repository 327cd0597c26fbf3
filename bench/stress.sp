Slodrop thin-oxide stress: active, VCORE absent, power-down, VAON cycling, analog chain
.include $ROOT/bench/analog_fixture.inc

* VAON: down and up again with VCORE absent after 14 us
Vaon_ramp vaon_source 0 pwl(0 {vdd} 14u {vdd} 15u 0 15.5u 0 16.5u {vdd})
Raon vaon_source vaon 1

* VCORE: healthy, absent 4-6.5 us, absent again from 10 us, 1.98 V at the end
Vcore vcore_source 0 pwl(0 {vcore} 3u {vcore} 4u 0 6u 0 6.5u {vcore} 10u {vcore} 10.5u 0
+ 17u 0 17.5u 1.98 19u 1.98)
Rcore vcore_source vcore 1

* PD: high 7.5-12 us, so power-down is seen with VCORE healthy and absent
Vpd pd_source 0 pwl(0 0 7.5u 0 7.501u {vdd} 12u {vdd} 12.001u 0)
Rpd pd_source pd 1k

.control
tran 2n 19u

* input quad: every terminal pair, the well is tied to the source
let m1_dg = abs(v(xdut.xcomparator.drain_a) - v(xdut.vdiv))
let m1_ds = abs(v(xdut.xcomparator.drain_a) - v(xdut.xcomparator.source_a))
let m1_gs = abs(v(xdut.vdiv) - v(xdut.xcomparator.source_a))
let m2_dg = abs(v(xdut.xcomparator.drain_b) - v(vref))
let m2_ds = abs(v(xdut.xcomparator.drain_b) - v(xdut.xcomparator.source_b))
let m2_gs = abs(v(vref) - v(xdut.xcomparator.source_b))
let mb1_dg = abs(v(vref) - v(xdut.xcomparator.sink_a))
let mb1_ds = abs(v(xdut.xcomparator.follow_a) - v(xdut.xcomparator.sink_a))
let mb1_gs = abs(v(vref) - v(xdut.xcomparator.follow_a))
let mb2_dg = abs(v(xdut.vdiv) - v(xdut.xcomparator.sink_b))
let mb2_ds = abs(v(xdut.xcomparator.follow_b) - v(xdut.xcomparator.sink_b))
let mb2_gs = abs(v(xdut.vdiv) - v(xdut.xcomparator.follow_b))

* running elementwise maximum, then its peak
let worst = m1_dg
let worst = (worst + m1_ds + abs(worst - m1_ds)) / 2
let worst = (worst + m1_gs + abs(worst - m1_gs)) / 2
let worst = (worst + m2_dg + abs(worst - m2_dg)) / 2
let worst = (worst + m2_ds + abs(worst - m2_ds)) / 2
let worst = (worst + m2_gs + abs(worst - m2_gs)) / 2
let worst = (worst + mb1_dg + abs(worst - mb1_dg)) / 2
let worst = (worst + mb1_ds + abs(worst - mb1_ds)) / 2
let worst = (worst + mb1_gs + abs(worst - mb1_gs)) / 2
let worst = (worst + mb2_dg + abs(worst - mb2_dg)) / 2
let worst = (worst + mb2_ds + abs(worst - mb2_ds)) / 2
let worst = (worst + mb2_gs + abs(worst - mb2_gs)) / 2
let thin_max_v = vecmax(worst)
echo "thin_max_v = $&thin_max_v"

* stack headroom in the healthy active state, before VCORE is removed
let m1_vsd = v(xdut.xcomparator.source_a) - v(xdut.xcomparator.drain_a)
let m2_vsd = v(xdut.xcomparator.source_b) - v(xdut.xcomparator.drain_b)
let m3_vds = v(xdut.xcomparator.top_a) - v(xdut.xcomparator.source_a)
let m4_vds = v(xdut.xcomparator.top_b) - v(xdut.xcomparator.source_b)
meas tran m1_vsd_v find m1_vsd at=2.9u
meas tran m2_vsd_v find m2_vsd at=2.9u
meas tran m3_vds_v find m3_vds at=2.9u
meas tran m4_vds_v find m4_vds at=2.9u
.endc
.end
