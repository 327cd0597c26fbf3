* slodrop divider, trim mux and compensation

* one 45k string unit
.subckt slodrop_divider_unit TOP BOTTOM VSS
X1 TOP a1 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5 $ 4.06k piece, eleven to a unit
X2 a1 a2 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
X3 a2 a3 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
X4 a3 a4 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
X5 a4 a5 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
X6 a5 a6 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
X7 a6 a7 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
X8 a7 a8 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
X9 a8 a9 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
X10 a9 a10 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
X11 a10 BOTTOM VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
.ends slodrop_divider_unit

.subckt slodrop_divider VCORE VAON VSS PD EN VREF TRIM0 TRIM1 TRIM2 VDIV

* power-down switch
XMtop top PD VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ about 430 ohm at 1.62 V, +0.6 mV of threshold

* comparator input held at VREF, and the mux open, from PD rising until the comparator has started
* The comparator's start-up kicks its input by over 100 mV, and the string's
* 0.5 us time constant would carry that kick past the sequencer's count. The
* string runs on alone meanwhile and follows VCORE, so at the release VDIV
* only shares its charge with the tap's 2 pF.
XMpdp pdb PD VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMpdn pdb PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XMrp run_b pdb VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ run_b = PD or not EN
XMrq run_b EN VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
XMrn run_b pdb rs VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum NAND
XMrm rs EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum NAND

* start-up timer
* An RC of the string's own resistor and capacitor kinds, so it tracks the
* string's time constant over corners. The bias overshoots for about 100 ns
* after BIAS_OK, so a timer run from its current ends far too early.
XMtt ttop run_b VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in PD, so the timer draws nothing there
Xt14 ttop t13 VSS slodrop_divider_unit
Xt13 t13 t12 VSS slodrop_divider_unit
Xt12 t12 t11 VSS slodrop_divider_unit
Xt11 t11 t10 VSS slodrop_divider_unit
Xt10 t10 t9 VSS slodrop_divider_unit
Xt9 t9 t8 VSS slodrop_divider_unit
Xt8 t8 t7 VSS slodrop_divider_unit
Xt7 t7 t6 VSS slodrop_divider_unit
Xt6 t6 t5 VSS slodrop_divider_unit
Xt5 t5 t4 VSS slodrop_divider_unit
Xt4 t4 t3 VSS slodrop_divider_unit
Xt3 t3 t2 VSS slodrop_divider_unit
Xt2 t2 t1 VSS slodrop_divider_unit
Xt1 t1 timer VSS slodrop_divider_unit
XCt timer VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.1 pF on 630k, the drawn wiring adds the rest of the schematic's 1.3 pF, about 0.7 us to the inverter's trip at ss_cold
XMtr timer run_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties 1.3 pF within a 50 ns PD pulse
XMi1p done_b timer VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, little crowbar on the slow ramp
XMi1n done_b timer VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, as the PMOS

* done is held low until the bias is up, so a PD pulse too short to empty the
* timer can't end the hold as PD falls
XMi2p done_s done_b VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NOR, squares the slow edge
XMi2q done run_b done_s VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NOR
XMi2n done done_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum NOR
XMi2m done run_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum NOR

* precharge switch, on from PD rising until the timer ends
Xnand_pre pre pdb done VAON VSS slodrop_divider_nand2
XMpre VDIV pre VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm, takes the kick at the comparator's input

* capacitor plates emptied in power-down
* The comparator's PD clamps kick VDIV by 0.4 V within a nanosecond of PD
* rising, before the mux can open, and the kick lands on tap4. Emptying both
* plates leaves the string as after a long PD, whatever the pulse's width, and
* the step onto empty plates at PD falling is the compensated one.
XMct top PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3 ns on the plates
XMcb tap4 PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3 ns on the plates

* upper string, 17 units
Xu17 top u16 VSS slodrop_divider_unit
Xu16 u16 u15 VSS slodrop_divider_unit
Xu15 u15 u14 VSS slodrop_divider_unit
Xu14 u14 u13 VSS slodrop_divider_unit
Xu13 u13 u12 VSS slodrop_divider_unit
Xu12 u12 u11 VSS slodrop_divider_unit
Xu11 u11 u10 VSS slodrop_divider_unit
Xu10 u10 u9 VSS slodrop_divider_unit
Xu9 u9 u8 VSS slodrop_divider_unit
Xu8 u8 u7 VSS slodrop_divider_unit
Xu7 u7 u6 VSS slodrop_divider_unit
Xu6 u6 u5 VSS slodrop_divider_unit
Xu5 u5 u4 VSS slodrop_divider_unit
Xu4 u4 u3 VSS slodrop_divider_unit
Xu3 u3 u2 VSS slodrop_divider_unit
Xu2 u2 u1 VSS slodrop_divider_unit

* tapped unit above code 4
Xq11 u1 q10 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
Xq10 q10 q9 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
Xq9 q9 q8 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
Xq8 q8 q7 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
Xq7 q7 q6 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
Xq6 q6 q5 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
Xq5 q5 tap0 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
Xq4 tap0 tap1 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
Xq3 tap1 tap2 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
Xq2 tap2 tap3 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
Xq1 tap3 tap4 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5

* tapped unit below code 4
Xp11 tap4 tap5 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
Xp10 tap5 tap6 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
Xp9 tap6 tap7 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
Xp8 tap7 p7 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
Xp7 p7 p6 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
Xp6 p6 p5 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
Xp5 p5 p4 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
Xp4 p4 p3 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
Xp3 p3 p2 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
Xp2 p2 p1 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5
Xp1 p1 b9 VSS sky130_fd_pr__res_high_po w=0.69 l=7.5

* lower string, 10 units with the one above
Xb9 b9 b8 VSS slodrop_divider_unit
Xb8 b8 b7 VSS slodrop_divider_unit
Xb7 b7 b6 VSS slodrop_divider_unit
Xb6 b6 b5 VSS slodrop_divider_unit
Xb5 b5 b4 VSS slodrop_divider_unit
Xb4 b4 b3 VSS slodrop_divider_unit
Xb3 b3 b2 VSS slodrop_divider_unit
Xb2 b2 b1 VSS slodrop_divider_unit
Xb1 b1 VSS VSS slodrop_divider_unit

* compensation, drawn as matched units alternating in one row
* Every metal3 plate sits on top or VSS, because the plate's own capacitance
* to the substrate would load tap4.
XCtop1 tap4 top sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 $ seven units, 0.87 pF, for the string's own poly and its drawn wiring
XCtop2 tap4 top sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XCtop3 tap4 top sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XCtop4 tap4 top sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XCtop5 tap4 top sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XCtop6 tap4 top sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XCtop7 tap4 top sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XCbot1 tap4 VSS sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 $ eight units, 1.0 pF, sized with 60 fF of comparator input on VDIV
XCbot2 tap4 VSS sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XCbot3 tap4 VSS sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XCbot4 tap4 VSS sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XCbot5 tap4 VSS sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XCbot6 tap4 VSS sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XCbot7 tap4 VSS sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XCbot8 tap4 VSS sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7

* trim decoder
XMinv0p trimb0 TRIM0 VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinv0n trimb0 TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinv1p trimb1 TRIM1 VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinv1n trimb1 TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinv2p trimb2 TRIM2 VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinv2n trimb2 TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdec0 sel0 TRIM2 TRIM1 TRIM0 pre VAON VSS slodrop_divider_nor4
Xdec1 sel1 TRIM2 TRIM1 trimb0 pre VAON VSS slodrop_divider_nor4
Xdec2 sel2 TRIM2 trimb1 TRIM0 pre VAON VSS slodrop_divider_nor4
Xdec3 sel3 TRIM2 trimb1 trimb0 pre VAON VSS slodrop_divider_nor4
Xdec4 sel4 trimb2 TRIM1 TRIM0 pre VAON VSS slodrop_divider_nor4
Xdec5 sel5 trimb2 TRIM1 trimb0 pre VAON VSS slodrop_divider_nor4
Xdec6 sel6 trimb2 trimb1 TRIM0 pre VAON VSS slodrop_divider_nor4
Xdec7 sel7 trimb2 trimb1 trimb0 pre VAON VSS slodrop_divider_nor4

* tap switches
XMsw0 VDIV sel0 tap0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm into the comparator's gates
XMsw1 VDIV sel1 tap1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsw2 VDIV sel2 tap2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsw3 VDIV sel3 tap3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsw4 VDIV sel4 tap4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsw5 VDIV sel5 tap5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsw6 VDIV sel6 tap6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsw7 VDIV sel7 tap7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends slodrop_divider

* thick NOR4 for the decoder, the fourth input opens every tap switch
.subckt slodrop_divider_nor4 Y A B C D VAON VSS
XMpa s1 A VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb s2 B s1 VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpc s3 C s2 VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd Y D s3 VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMna Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnb Y B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnc Y C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnd Y D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends slodrop_divider_nor4

* thick NAND2 for the precharge
.subckt slodrop_divider_nand2 Y A B VAON VSS
XMpa Y A VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb Y B VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMna Y A s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnb s1 B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends slodrop_divider_nand2
