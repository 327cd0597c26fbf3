Slodrop start-up: PD falling and VAON ramps of 1 us and 10 us, analog chain
.include $ROOT/bench/analog_fixture.inc

* VAON: steady, then off and ramped up in 1 us (7-8 us) and in 10 us (14-24 us)
Vaon_ramp vaon_source 0 pwl(0 {vdd} 5u {vdd} 5.1u 0 7u 0 8u {vdd} 12u {vdd} 12.1u 0 14u 0 24u {vdd})
Raon vaon_source vaon 1

Vcore vcore_source 0 {vcore}
Rcore vcore_source vcore 1

* PD falls at 1 us
Vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rpd pd_source pd 1k

* Bias current probes: a copy of the PBIAS diode (XMpo1) and of the NBIAS diode (XMnn) at
* the same terminal voltages. An extracted bias keeps no device names, and the ideal buffers
* keep the copies' gate charge off PBIAS and NBIAS.
Epbias pbias_copy 0 xdut.pbias 0 1
Enbias nbias_copy 0 xdut.nbias 0 1
Xprobe_p pbias_copy pbias_copy vaon vaon sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xprobe_n nbias_copy nbias_copy 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(xdut.xcomparator.battery_a) v(xdut.xcomparator.battery_b) v(xdut.vdiv) v(vref) v(vaon) v(xdut.xdivider.pre)
save @m.xprobe_p.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xprobe_n.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 2n 27u

* bias current read in the copies of the PBIAS and NBIAS diodes
let pbias_current = abs(@m.xprobe_p.msky130_fd_pr__pfet_g5v0d10v5[id])
let nbias_current = abs(@m.xprobe_n.msky130_fd_pr__nfet_g5v0d10v5[id])
let battery_a = v(xdut.xcomparator.battery_a)
let battery_b = v(xdut.xcomparator.battery_b)

* battery difference less the input difference, which the VDIV hold sets to 0
let battery_error = battery_b - battery_a - (v(xdut.vdiv) - v(vref))
let pre_high = v(xdut.xdivider.pre) gt (0.9 * v(vaon))

* final values are the means over the last 100 ns of each window
compose starts values 1.001u 8u 24u
compose ends values 5u 12u 27u
compose hold_searches values 1.001u 7u 14u
let settle_each = vector(3)
let battery_each = vector(3)
let k = 0
while k lt 3
  let t0 = starts[k]
  let t1 = ends[k]
  let window = (time gt t0) * (time lt t1)
  let at_end = (time ge t1 - 100n) * (time le t1)
  let points = mean(at_end) * length(time)
  if points lt 2
    echo "error: no samples at the end of window $&k"
    quit 1
  end
  let pbias_final = mean(pbias_current * at_end) / mean(at_end)
  let nbias_final = mean(nbias_current * at_end) / mean(at_end)
  let battery_a_final = mean(battery_a * at_end) / mean(at_end)
  let battery_b_final = mean(battery_b * at_end) / mean(at_end)
  let off = (abs(pbias_current - pbias_final) gt 0.05 * pbias_final)
  let off = off + (abs(nbias_current - nbias_final) gt 0.05 * nbias_final)
  let off = off + (abs(battery_a - battery_a_final) gt 0.05 * battery_a_final)
  let off = off + (abs(battery_b - battery_b_final) gt 0.05 * battery_b_final)
  let last_off = vecmax(time * window * (off gt 0))
  let settle_each[k] = (last_off gt t0) * (last_off - t0)

  * judged up to the last sample with the precharge switch fully on, before VDIV moves
  let t_search = hold_searches[k]
  let hold_end = vecmax(time * (time gt t_search) * (time lt t1) * pre_high)
  if hold_end le t_search
    echo "error: no VDIV hold in window $&k"
    quit 1
  end
  let battery_error_final = mean(battery_error * at_end) / mean(at_end)
  let before_end = (time ge hold_end - 20n) * (time le hold_end)
  let battery_each[k] = vecmax(abs(battery_error - battery_error_final) * before_end)
  let k = k + 1
end

let pbias_ua = pbias_final * 1e6
let nbias_ua = nbias_final * 1e6
let settle_us = vecmax(settle_each) * 1e6
let settle_pd_us = settle_each[0] * 1e6
let settle_fast_ramp_us = settle_each[1] * 1e6
let settle_slow_ramp_us = settle_each[2] * 1e6
echo "pbias_unit_ua = $&pbias_ua"
echo "nbias_unit_ua = $&nbias_ua"
echo "settle_pd_us = $&settle_pd_us"
echo "settle_fast_ramp_us = $&settle_fast_ramp_us"
echo "settle_slow_ramp_us = $&settle_slow_ramp_us"
echo "settle_us = $&settle_us"
let battery_pd_mv = battery_each[0] * 1e3
let battery_fast_ramp_mv = battery_each[1] * 1e3
let battery_slow_ramp_mv = battery_each[2] * 1e3
let battery_hold_mv = vecmax(battery_each) * 1e3
echo "battery_pd_mv = $&battery_pd_mv"
echo "battery_fast_ramp_mv = $&battery_fast_ramp_mv"
echo "battery_slow_ramp_mv = $&battery_slow_ramp_mv"
echo "battery_hold_mv = $&battery_hold_mv"
.endc
.end
