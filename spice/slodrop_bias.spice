* slodrop bias, beta multiplier with start-up and bias_ok

.subckt slodrop_bias VAON VSS PD PBIAS NBIAS BIAS_OK

* power-down inverter
XMpdp pdb PD VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdn pdb PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* beta multiplier
XMp1 nbl pbl VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 uA per branch, small gates for a fast loop
XMp2 pbl pbl VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1 nbl nbl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2a pbl nbl src VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four of Mn1, K = 4
XMn2b pbl nbl src VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2c pbl nbl src VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2d pbl nbl src VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Every res_high_po piece has its own head (about 0.41k) and end capacitance, so the
* resistor is listed piece by piece as drawn: 299k in 32 pieces, 0.25 uA per branch at tt.
XRs1 src rs1 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs2 rs1 rs2 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs3 rs2 rs3 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs4 rs3 rs4 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs5 rs4 rs5 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs6 rs5 rs6 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs7 rs6 rs7 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs8 rs7 rs8 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs9 rs8 rs9 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs10 rs9 rs10 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs11 rs10 rs11 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs12 rs11 rs12 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs13 rs12 rs13 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs14 rs13 rs14 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs15 rs14 rs15 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs16 rs15 rs16 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs17 rs16 rs17 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs18 rs17 rs18 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs19 rs18 rs19 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs20 rs19 rs20 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs21 rs20 rs21 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs22 rs21 rs22 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs23 rs22 rs23 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs24 rs23 rs24 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs25 rs24 rs25 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs26 rs25 rs26 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs27 rs26 rs27 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs28 rs27 rs28 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs29 rs28 rs29 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs30 rs29 rs30 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs31 rs30 rs31 VSS sky130_fd_pr__res_high_po w=0.69 l=18.70
XRs32 rs31 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=18.70

* NBIAS branch
XMpna NBIAS pbl VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the loop, 0.5 uA
XMpnb NBIAS pbl VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnn NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the NBIAS unit

* PBIAS branch
XMno1 PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four NBIAS units, 2 uA
XMno2 PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMno3 PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMno4 PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpo1 PBIAS PBIAS VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, the diode sets PBIAS settling
XMpo2 PBIAS PBIAS VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpo3 PBIAS PBIAS VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpo4 PBIAS PBIAS VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loop detector
* Each detector latches once it trips: its pull-down is switched off, so no static current flows.
* The diode pair pulls it low again whenever the loop has died (gate to NBIAS near VAON).
XMpl sloop pbl VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 24 times the pull-down, wide enough for the drawn sloop wiring (28 fF)
XMnla sloop sloopb nla VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnlb nla nbl nlb VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnlc nlb nbl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdl1 sloop pbl dl VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdl2 dl dl nbl VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMslpd sloop PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsli_p sloopb sloop VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsli_n sloopb sloop VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output detector
XMs sense PBIAS VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one PBIAS unit against half an NBIAS unit
XMna sense boost na VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnb na NBIAS nb VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnc nb NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd1 sense PBIAS dd VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two thresholds, off at every running corner
XMd2 dd dd NBIAS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMspd sense PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold both detectors low while VAON ramps
* Without these caps a detector floats near VAON/2 during a fast ramp, reads high and lets BIAS_OK rise with no current.
XCsense sense VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF
XCsloop sloop VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* start-up kick and PBIAS boost
XMk1 k1 PD VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMk2 nbl sloop k1 VAON sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few uA into the loop
XMk3 NBIAS sloop k1 VAON sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA, keeps NBIAS from lagging the loop
XMb1 PBIAS boost b1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2 b1 NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 10 uA, slews PBIAS in 0.15 us

* bias_ok buffer
XMi1p boost sense VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold high, a floating sense reads low
XMi1n boost sense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi2p BIAS_OK boost VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2n BIAS_OK boost VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
XMclp PBIAS pdb VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclpl pbl pdb VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcln NBIAS PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclnl nbl PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends slodrop_bias
