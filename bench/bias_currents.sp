Slodrop bias currents at rest, analog chain, schematics only (signoff sim --schematic)
.include $ROOT/bench/analog_fixture.inc

Vaon vaon 0 {vdd}
Vcore vcore_source 0 {vcore}
Rcore vcore_source vcore 1

* PD falls at 1 us, as in the start-up bench
Vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rpd pd_source pd 1k

.control
* Device currents are read by instance name, which only the schematics keep.
* A redesigned block needs only its names changed in these lists.
set loop = ( xbias.xmp2 )
set pbias_diodes = ( xbias.xmpo1 xbias.xmpo2 xbias.xmpo3 xbias.xmpo4 )
set nbias_diode = ( xbias.xmnn )
set feeds = ( xcomparator.xfa1 xcomparator.xfa2 xcomparator.xfa3 xcomparator.xfb1 xcomparator.xfb2 xcomparator.xfb3 )
set stacks = ( xcomparator.xla xcomparator.xlb )
* the series units carry one current each chain, so their top devices are read
set stage2_units = ( xstage2.xhy1 xstage2.xhy3 xstage2.xhy5 xstage2.xdp xstage2.xkf )
set output_units = ( xoutput.xru1 )
set pfet = msky130_fd_pr__pfet_g5v0d10v5
set nfet = msky130_fd_pr__nfet_g5v0d10v5

save i(Vaon)
foreach device $loop $pbias_diodes $feeds $stacks $stage2_units $output_units
  save @m.xdut.{$device}.{$pfet}[id]
end
foreach device $nbias_diode
  save @m.xdut.{$device}.{$nfet}[id]
end

* a transient, because a failed operating point would pass for one silently
tran 2n 10u

* sums of device currents
let loop_current = 0 * time
foreach device $loop
  let loop_current = loop_current + abs(@m.xdut.{$device}.{$pfet}[id])
end
let pbias_branch = 0 * time
foreach device $pbias_diodes
  let pbias_branch = pbias_branch + abs(@m.xdut.{$device}.{$pfet}[id])
end
let pbias_unit = pbias_branch / $#pbias_diodes
let nbias_unit = 0 * time
foreach device $nbias_diode
  let nbias_unit = nbias_unit + abs(@m.xdut.{$device}.{$nfet}[id])
end
let feeds_current = 0 * time
foreach device $feeds
  let feeds_current = feeds_current + abs(@m.xdut.{$device}.{$pfet}[id])
end
let stacks_current = 0 * time
foreach device $stacks
  let stacks_current = stacks_current + abs(@m.xdut.{$device}.{$pfet}[id])
end
let stage2_current = 0 * time
foreach device $stage2_units
  let stage2_current = stage2_current + abs(@m.xdut.{$device}.{$pfet}[id])
end
let output_current = 0 * time
foreach device $output_units
  let output_current = output_current + abs(@m.xdut.{$device}.{$pfet}[id])
end
let vaon_current = -i(Vaon)

* means over the last microsecond, and the VAON current's drift from the one before
meas tran loop avg loop_current from=9u to=10u
meas tran pbias avg pbias_unit from=9u to=10u
meas tran nbias avg nbias_unit from=9u to=10u
meas tran feeds avg feeds_current from=9u to=10u
meas tran stacks avg stacks_current from=9u to=10u
meas tran stage2 avg stage2_current from=9u to=10u
meas tran output avg output_current from=9u to=10u
meas tran vaon avg vaon_current from=9u to=10u
meas tran vaon_before avg vaon_current from=8u to=9u

let loop_ua = loop * 1e6
let pbias_unit_ua = pbias * 1e6
let nbias_unit_ua = nbias * 1e6
let feeds_ua = feeds * 1e6
let stacks_ua = stacks * 1e6
let stage2_ua = stage2 * 1e6
let output_ua = output * 1e6
let vaon_ua = vaon * 1e6
let vaon_drift_pct = abs(vaon - vaon_before) / vaon * 100
echo "loop_ua = $&loop_ua"
echo "pbias_unit_ua = $&pbias_unit_ua"
echo "nbias_unit_ua = $&nbias_unit_ua"
echo "feeds_ua = $&feeds_ua"
echo "stacks_ua = $&stacks_ua"
echo "stage2_ua = $&stage2_ua"
echo "output_ua = $&output_ua"
echo "vaon_ua = $&vaon_ua"
echo "vaon_drift_pct = $&vaon_drift_pct"
.endc
.end
