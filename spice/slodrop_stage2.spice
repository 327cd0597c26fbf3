* slodrop second stage, push-pull mirrors with switched hysteresis

.subckt slodrop_stage2 VAON VSS PD GATE_PA GATE_NB PBIAS VLOW DET

* push, twice the GATE_PA load
* Each pair is drawn as two fingers on one OUT2 drain, so each finger carries
* half of that drain's area and perimeter.
XPU1 OUT2 GATE_PA VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=6 ad=0.0725 as=0.145 pd=0.79 ps=1.58 $ unit of the GATE_PA load
XPU2 OUT2 GATE_PA VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=6 ad=0.0725 as=0.145 pd=0.79 ps=1.58 $ unit of the GATE_PA load

* pull, twice the GATE_NB load
XPD1 OUT2 GATE_NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.75 l=6 ad=0.25375 as=0.5075 pd=2.04 ps=4.08 $ unit of the GATE_NB load
XPD2 OUT2 GATE_NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.75 l=6 ad=0.25375 as=0.5075 pd=2.04 ps=4.08 $ unit of the GATE_NB load

* hysteresis current while VLOW is high
* The current is steered to VSS while off, not stopped. Stopped, the units
* fell into triode and kicked PBIAS by 8% at each output edge.
XHY1 hyst_1 PBIAS VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, two in series give half a unit
XHY2 hyst PBIAS hyst_1 VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XHY3 hyst_2 PBIAS VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XHY4 hyst PBIAS hyst_2 VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
XHY5 hyst_3 PBIAS VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ six in series give a sixth, 7/6 of a unit in all
XHY6 hyst_4 PBIAS hyst_3 VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHY7 hyst_5 PBIAS hyst_4 VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHY8 hyst_6 PBIAS hyst_5 VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHY9 hyst_7 PBIAS hyst_6 VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHY10 hyst PBIAS hyst_7 VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHS OUT2 vlow_n hyst hyst sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little load on OUT2
XHD VSS VLOW hyst hyst sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump while off
XIHP vlow_n VLOW VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XIHN vlow_n VLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter

* power-down preset of OUT2 to VAON
XIPP pd_n PD VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XIPN pd_n PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter
XPRE OUT2 pd_n VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little load on OUT2; the PD clamps cut the mirrors' current

* OUT2 detector
* An NMOS threshold on OUT2 trips near 1 V. It sits beside the OUT2 drains so
* that OUT2, at about 1 ns per fF the slowest node, stays inside this block and
* only DET, whose current grows fast, crosses to the output block.
XDN DET OUT2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small gate, OUT2 is the slowest node
XDP DET PBIAS VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a fifth of a bias unit, puts the trip just above the NMOS threshold

* keeper holds OUT2 high until bias current flows
XKF sense PBIAS VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit charges the sense node
XKC sense PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ clears the sense node in power-down
XKP OUT2 sense VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak, released before the comparator settles

.ends slodrop_stage2
