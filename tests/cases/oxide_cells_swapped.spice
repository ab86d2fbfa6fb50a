* Two thick devices, a thin one and a nested cell
.subckt cell A B VDDH VSSH
X1 B G VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.5
X0 A G VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1
+ as=0.1 ps=1 w=0.42 l=0.5
X2 A B VSSH VSSH sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
Xinner G B VSSH inner
.ends cell
.subckt inner IN OUT VSS
X0 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends inner
