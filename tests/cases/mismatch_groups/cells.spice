.subckt slodrop_bias VAON VSS NBIAS PBIAS
XMp1 nbl pbl VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XMn1 nbl nbl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
XMn2a pbl nbl src VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
XMn2b pbl nbl src VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
XRs1 src VSS VSS sky130_fd_pr__res_high_po w=0.69 l=18.70 mult=2
.ends slodrop_bias
.subckt slodrop_comparator VAON VSS VDIV PBIAS
XMp1 a VDIV s s sky130_fd_pr__pfet_01v8 w=60 l=0.84
XFA1 a PBIAS VAON VAON sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
.ends slodrop_comparator
