v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TAPERED OUTPUT DRIVER AND KEEPER (VDDH)} -100 -560 0 0 0.4 0.4 {}
T {REL low holds NY high, so MN3 keeps OUT low.} -100 -515 0 0 0.25 0.25 {}
T {DEVICES} 640 -420 0 0 0.3 0.3 {}
T {MP1} 640 -375 0 0 0.25 0.25 {}
T {raises NY, a quarter of MP3} 760 -375 0 0 0.25 0.25 {}
T {MP2} 640 -347 0 0 0.25 0.25 {}
T {keeper, holds NY high, minimum} 760 -347 0 0 0.25 0.25 {}
T {MN1} 640 -319 0 0 0.25 0.25 {}
T {Y nearest NY, narrow to lighten Y} 760 -319 0 0 0.25 0.25 {}
T {MN2} 640 -291 0 0 0.25 0.25 {}
T {REL is static, so wide to keep the stack strong} 760 -291 0 0 0.25 0.25 {}
T {MP3} 640 -263 0 0 0.25 0.25 {}
T {about three times MP1, 100 fF rise} 760 -263 0 0 0.25 0.25 {}
T {MN3} 640 -235 0 0 0.25 0.25 {}
T {100 fF fall, half of MP3} 760 -235 0 0 0.25 0.25 {}

C {ipin.sym} -80 -180 0 0 {name=p1 lab=Y}
C {ipin.sym} -80 -60 0 0 {name=p2 lab=REL}
C {opin.sym} 480 -250 0 0 {name=p3 lab=OUT}
C {iopin.sym} -80 -400 0 1 {name=p4 lab=VDDH}
C {iopin.sym} -80 40 0 1 {name=p5 lab=VSSH}

C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 0 -320 0 0 {name=MP1 L=0.5 W=0.6 body=VDDH nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 220 -320 0 0 {name=MP2 L=0.5 W=0.42 body=VDDH nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 80 -180 0 0 {name=MN1 L=0.5 W=0.8 body=VSSH nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 80 -60 0 0 {name=MN2 L=0.5 W=1.6 body=VSSH nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 400 -320 0 0 {name=MP3 L=0.5 W=2 body=VDDH nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 -180 0 0 {name=MN3 L=0.5 W=1 body=VSSH nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 200 -320 0 0 {name=l1 lab=REL}
C {lab_wire.sym} 100 -120 0 0 {name=l2 lab=STACK}
C {lab_wire.sym} 340 -250 0 0 {name=l3 lab=NY}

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
