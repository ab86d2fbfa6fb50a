v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TAPERED OUTPUT DRIVER AND KEEPER (VDDH)} -300 -320 0 0 0.4 0.4 {}
T {REL low holds NY high, so MN3 keeps OUT low.} -300 -280 0 0 0.2 0.2 {}

C {ipin.sym} -300 -200 0 0 {name=p1 lab=Y}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=REL}
C {opin.sym} -300 -140 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=VSSH}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MP1 L=0.5 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=Y}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=VDDH}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=VDDH}
C {lab_pin.sym} 20 -170 0 1 {name=l4 lab=NY}
T {raises NY, a quarter of MP3} -40 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 -200 0 0 {name=MP2 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 -200 0 0 {name=l5 lab=REL}
C {lab_pin.sym} 180 -230 0 1 {name=l6 lab=VDDH}
C {lab_pin.sym} 180 -200 0 1 {name=l7 lab=VDDH}
C {lab_pin.sym} 180 -170 0 1 {name=l8 lab=NY}
T {keeper, holds NY high, minimum} 140 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=MN1 L=0.5 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=NY}
C {lab_pin.sym} 20 60 0 1 {name=l11 lab=VSSH}
C {lab_pin.sym} 20 90 0 1 {name=l12 lab=STACK}
T {Y nearest NY, REL is static} -200 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MN2 L=0.5 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=REL}
C {lab_pin.sym} 20 170 0 1 {name=l14 lab=STACK}
C {lab_pin.sym} 20 200 0 1 {name=l15 lab=VSSH}
C {lab_pin.sym} 20 230 0 1 {name=l16 lab=VSSH}
T {stack of two} -200 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=MP3 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l17 lab=NY}
C {lab_pin.sym} 420 -230 0 1 {name=l18 lab=VDDH}
C {lab_pin.sym} 420 -200 0 1 {name=l19 lab=VDDH}
C {lab_pin.sym} 420 -170 0 1 {name=l20 lab=OUT}
T {four times MP1, 100 fF rise} 440 -210 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 60 0 0 {name=MN3 L=0.5 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l21 lab=NY}
C {lab_pin.sym} 420 30 0 1 {name=l22 lab=OUT}
C {lab_pin.sym} 420 60 0 1 {name=l23 lab=VSSH}
C {lab_pin.sym} 420 90 0 1 {name=l24 lab=VSSH}
T {100 fF fall, half of MP3} 440 50 0 0 0.2 0.2 {}

