v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT GATE PAIR (VDDL)} -300 -320 0 0 0.4 0.4 {}
T {NMOS bodies on VSSH, which alone taps the substrate} -300 -280 0 0 0.2 0.2 {}

C {ipin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=EN}
C {opin.sym} -300 -140 0 0 {name=p3 lab=A}
C {opin.sym} -300 -110 0 0 {name=p4 lab=AB}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=VSSL}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=VSSH}

C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=VDDL}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=VDDL}
C {lab_pin.sym} 20 -170 0 1 {name=l4 lab=AB}
T {NAND2 pull-ups} 40 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 160 -200 0 0 {name=MP2 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -200 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 180 -230 0 1 {name=l6 lab=VDDL}
C {lab_pin.sym} 180 -200 0 1 {name=l7 lab=VDDL}
C {lab_pin.sym} 180 -170 0 1 {name=l8 lab=AB}

C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=AB}
C {lab_pin.sym} 20 60 0 1 {name=l11 lab=VSSH}
C {lab_pin.sym} 20 90 0 1 {name=l12 lab=STACK}
T {IN nearest AB, EN is static} -220 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN2 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 20 170 0 1 {name=l14 lab=STACK}
C {lab_pin.sym} 20 200 0 1 {name=l15 lab=VSSH}
C {lab_pin.sym} 20 230 0 1 {name=l16 lab=VSSL}
T {source on VSSL, body on VSSH} -220 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP3 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l17 lab=AB}
C {lab_pin.sym} 420 -230 0 1 {name=l18 lab=VDDL}
C {lab_pin.sym} 420 -200 0 1 {name=l19 lab=VDDL}
C {lab_pin.sym} 420 -170 0 1 {name=l20 lab=A}
T {drives MN1 and MN5 of the core} 440 -210 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MN3 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l21 lab=AB}
C {lab_pin.sym} 420 30 0 1 {name=l22 lab=A}
C {lab_pin.sym} 420 60 0 1 {name=l23 lab=VSSH}
C {lab_pin.sym} 420 90 0 1 {name=l24 lab=VSSL}
T {pulls A to VSSL} 440 50 0 0 0.2 0.2 {}

