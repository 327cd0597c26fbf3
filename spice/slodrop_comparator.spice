* slodrop comparator input stage, source cross-coupled pfet_01v8 pair

.subckt slodrop_comparator VAON VSS PD VDIV VREF PBIAS GATE_PA GATE_NB

* input quad, each device in its own n-well tied to its source
XM1 drain_a VDIV source_a source_a sky130_fd_pr__pfet_01v8 w=60 l=0.84 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ W/L 71, weak inversion keeps VSG low at ss_cold
XM2 drain_b VREF source_b source_b sky130_fd_pr__pfet_01v8 w=60 l=0.84 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matches M1, 50 um2 for offset
XMB1 sink_a VREF follow_a follow_a sky130_fd_pr__pfet_01v8 w=60 l=0.84 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ battery follower, copy of M1
XMB2 sink_b VDIV follow_b follow_b sky130_fd_pr__pfet_01v8 w=60 l=0.84 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ battery follower, copy of M2

* follower drain cascodes in own n-wells
* With the drain at VSS, a follower's VSD is its whole source voltage, which
* reached 2.05 V while the bias overshoots at ss, -40 C and 3.465 V.
XKA VSS VSS sink_a sink_a sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the M1 cascode, so MB1 sees about M1's VSD
XKB VSS VSS sink_b sink_b sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the M2 cascode

* thick NMOS in isolated p-wells tied to their sources
XM3 top_a battery_a source_a source_a sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1.6 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ W/L 19, weak inversion for a steep stack
XM4 top_b battery_b source_b source_b sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1.6 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matches M3
XMD1 battery_a battery_a follow_a follow_a sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1.6 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ battery diode, copy of M3
XMD2 battery_b battery_b follow_b follow_b sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1.6 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ battery diode, copy of M4

* battery feeds, three PBIAS units each
XFA1 battery_a PBIAS VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XFA2 battery_a PBIAS VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XFA3 battery_a PBIAS VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ third unit, stack current for the delay
XFB1 battery_b PBIAS VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XFB2 battery_b PBIAS VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XFB3 battery_b PBIAS VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ third unit, stack current for the delay

* top loads, not mirrored
XLA top_a top_a VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ W/L 20, weak inversion leaves M3 its VDS at ss_cold
XLB top_b top_b VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches the stack A load

* bottom cascodes in own n-wells, then NMOS diodes
* The cascodes sit in triode over the diodes, so M1's and M2's VSD is the
* input's VSG less a diode's VGS. At 125 C that left M2 under 4 UT at the
* rising trip and the hysteresis followed the bias current. The diodes are
* wider for a lower VGS at the same L, and the cascodes short for a small drop.
XCA diode_a VSS drain_a drain_a sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gate at VSS, two fingers on a shared drain
XCB GATE_NB VSS drain_b drain_b sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches the stack A cascode
XNA diode_a diode_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=6 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ L sets the offset share, and the width costs no delay on this side
XNB GATE_NB GATE_NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.75 l=6 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ GATE_NB's lag sets the delay, so less wide than XNA

* stack A current folded up to the GATE_PA diode
XFN GATE_PA diode_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=6 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copy of the stack A diode
XPA GATE_PA GATE_PA VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow for a fast GATE_PA, its current mismatch barely grows

* power-down clamps on the battery nodes
XSA battery_a PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XSB battery_b PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XSC follow_a PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XSD follow_b PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

.ends slodrop_comparator
