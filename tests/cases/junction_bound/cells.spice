.subckt block VAON VSS IN
X0 OUT IN VAON VAON sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 OUT IN2 well well sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
C0 OUT VSS 1e-15
.ends block
