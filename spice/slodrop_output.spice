* slodrop output block: Schmitt trigger, level-up shifters, presets and rst_n gating

.subckt slodrop_output VAON VCORE VSS PD DET READY BIAS_OK PBIAS VLOW SEQ_RST_N RST_N

* power-down inverter
XPDP pd_n PD VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XPDN pd_n PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter

* bias_ok inverter
* The pull-up is strong and the pull-down weak so that no_bias follows VAON
* closely during a supply ramp, because it alone holds RST_N low there.
XNBP no_bias BIAS_OK VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tracks VAON in a ramp
XNBN no_bias BIAS_OK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak on purpose

* Schmitt trigger on the OUT2 detector, drives VLOW
XSP1 schmitt_p DET VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast VLOW rise, detection path
XSP2 VLOW DET schmitt_p VAON sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast VLOW rise, detection path
XSPF VSS VLOW schmitt_p VAON sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback
XSN1 schmitt_n DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ release only
XSN2 VLOW DET schmitt_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ release only
XSNF VAON VLOW schmitt_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback

* ready level-up shifter, high masks
XRU1 ready_pu PBIAS VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, two in series
XRU2 ready_mask PBIAS ready_pu VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, two in series
XRN ready_mask READY ready_sw VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats the pull-up from 1.2 V
XRS ready_sw pd_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens in power-down
XRP ready_mask pd_n VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ preset, nothing fights it
XRIP ready_ok ready_mask VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XRIN ready_ok ready_mask VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter
XRHP ready_hold ready_ok VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XRHN ready_hold ready_ok VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter

* VCORE detector, high masks
* A ratioed pair with both gates on VCORE trips where VCORE is about 0.41 of
* VAON. The two threshold voltages move together over process and temperature,
* so the trip stays near 1.35 V where a single NMOS would spread 0.4 V.
XVP vcore_mask VCORE VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sets the trip, under 0.25 uA
XVN vcore_mask VCORE vcore_sw VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ sets the trip
XVS vcore_sw pd_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens in power-down
XVR vcore_mask pd_n VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ preset, nothing fights it
XVIP vcore_ok vcore_mask VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XVIN vcore_ok vcore_mask VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter
XVHP vcore_hold vcore_ok VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XVHN vcore_hold vcore_ok VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter

* sequencer reset
* BIAS_OK is the third input, so every bias start resets the sequencer. Without
* it a VAON ramp with VCORE already up found READY set from before the ramp.
XQP1 seq_hold pd_n VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
XQP2 seq_hold vcore_ok VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
XQP3 seq_hold BIAS_OK VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
XQN1 seq_hold pd_n seq_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
XQN2 seq_mid vcore_ok seq_low VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
XQN3 seq_low BIAS_OK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
* The pull-up sits in its own n-well on VCORE. A VAON-high gate turns it off
* hard, so it never fights the pull-down and draws no VCORE current in reset.
XQRP SEQ_RST_N seq_hold VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, 30 fF of RESET_B
XQRN SEQ_RST_N seq_hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VAON gate drive

* RST_N driver, a five-input NOR
XOP1 rst_p1 no_bias VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ release only, slow is fine
XOP2 rst_p2 PD rst_p1 VAON sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ release only, slow is fine
XOP3 rst_p3 vcore_hold rst_p2 VAON sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ release only, slow is fine
XOP4 rst_p4 ready_hold rst_p3 VAON sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ release only, slow is fine
XOP5 RST_N VLOW rst_p4 VAON sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ release only, slow is fine
XON1 RST_N no_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wins from the start of a VAON ramp
XON2 RST_N PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static mask
XON3 RST_N vcore_hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static mask
XON4 RST_N ready_hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static mask
XON5 RST_N VLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 200 fF in 2 ns, detection path

.ends slodrop_output
