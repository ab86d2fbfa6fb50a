v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT GATE PAIR (VDDL)} -100 -560 0 0 0.4 0.4 {}
T {NMOS bodies on VSSH, which alone taps the substrate.} -100 -515 0 0 0.25 0.25 {}
T {DEVICES} 640 -420 0 0 0.3 0.3 {}
T {MP1, MP2} 640 -375 0 0 0.25 0.25 {}
T {NAND2 pull-ups} 760 -375 0 0 0.25 0.25 {}
T {MN1} 640 -347 0 0 0.25 0.25 {}
T {IN nearest AB, EN is static} 760 -347 0 0 0.25 0.25 {}
T {MN2} 640 -319 0 0 0.25 0.25 {}
T {source on VSSL, body on VSSH} 760 -319 0 0 0.25 0.25 {}
T {MP3} 640 -291 0 0 0.25 0.25 {}
T {drives MN1 and MN5 of the core} 760 -291 0 0 0.25 0.25 {}
T {MN3} 640 -263 0 0 0.25 0.25 {}
T {pulls A to VSSL} 760 -263 0 0 0.25 0.25 {}

C {ipin.sym} -80 -180 0 0 {name=p1 lab=IN}
C {ipin.sym} -80 -60 0 0 {name=p2 lab=EN}
C {opin.sym} 480 -250 0 0 {name=p3 lab=A}
C {opin.sym} 300 -100 0 0 {name=p4 lab=AB}
C {iopin.sym} -80 -400 0 1 {name=p5 lab=VDDL}
C {iopin.sym} -80 40 0 1 {name=p6 lab=VSSL}
C {iopin.sym} -80 90 0 1 {name=p7 lab=VSSH}

C {sky130_fd_pr/pfet3_01v8.sym} 0 -320 0 0 {name=MP1 L=0.15 W=1.5 body=VDDL nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 220 -320 0 0 {name=MP2 L=0.15 W=1.5 body=VDDL nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 80 -180 0 0 {name=MN1 L=0.15 W=1.5 body=VSSH nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 80 -60 0 0 {name=MN2 L=0.15 W=1.5 body=VSSH nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -320 0 0 {name=MP3 L=0.15 W=2.5 body=VDDL nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 400 -180 0 0 {name=MN3 L=0.15 W=1.5 body=VSSH nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -320 0 0 {name=l1 lab=EN}
C {lab_wire.sym} 100 -120 0 0 {name=l2 lab=STACK}

N -80 -400 20 -400 {}
N 20 -400 240 -400 {}
N 240 -400 420 -400 {}
N 20 -400 20 -350 {}
N 240 -400 240 -350 {}
N 420 -400 420 -350 {}
N -80 40 100 40 {}
N 100 40 420 40 {}
N 100 -30 100 40 {}
N 420 -150 420 40 {}
N 20 -290 20 -250 {}
N 20 -250 100 -250 {}
N 100 -250 240 -250 {}
N 240 -290 240 -250 {}
N 240 -250 300 -250 {}
N 300 -250 380 -250 {}
N 100 -250 100 -210 {}
N 100 -150 100 -90 {}
N -20 -320 -20 -180 {}
N -80 -180 -20 -180 {}
N -20 -180 60 -180 {}
N 60 -60 -80 -60 {}
N 380 -320 380 -250 {}
N 380 -250 380 -180 {}
N 420 -290 420 -250 {}
N 420 -250 420 -210 {}
N 420 -250 480 -250 {}
N 300 -250 300 -100 {}
