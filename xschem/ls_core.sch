v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WILSON-MIRROR SHIFTER CORE WITH AUXILIARY BRANCH} -80 -780 0 0 0.4 0.4 {}
T {Modified level-up shifter with auxiliary circuit (level-shifter thesis, chapter 3, section 3.1, figures 3.1 and 3.2).} -80 -730 0 0 0.25 0.25 {}
T {MP8 and MN8 hold Y and QC at a rail. MP5 resets the auxiliary mirror once Y is low.} -80 -700 0 0 0.25 0.25 {}
T {The VDDL-driven devices sit on top of each stack, so QA and QE never share charge with a discharged stack node.} -80 -670 0 0 0.25 0.25 {}
T {Mirror halves are unit devices of one model bin.} -80 -640 0 0 0.25 0.25 {}
T {SIZES} -80 80 0 0 0.3 0.3 {}
T {MP1} -80 125 0 0 0.25 0.25 {}
T {mirror diode} 50 125 0 0 0.25 0.25 {}
T {MP2A, MP2B} -80 153 0 0 0.25 0.25 {}
T {two units, 1:3 copy into Y, so the diode conducts for less of the rise} 50 153 0 0 0.25 0.25 {}
T {MP8} -80 181 0 0 0.25 0.25 {}
T {holds Y high, minimum so MN2 wins} 50 181 0 0 0.25 0.25 {}
T {MP4} -80 209 0 0 0.25 0.25 {}
T {series cut, small to lighten QC and QP} 50 209 0 0 0.25 0.25 {}
T {MP3} -80 237 0 0 0.25 0.25 {}
T {minimum, with MN3 still trips above mid-rail} 50 237 0 0 0.25 0.25 {}
T {MP5} -80 265 0 0 0.25 0.25 {}
T {resets QE, minimum} 50 265 0 0 0.25 0.25 {}
T {MP6} -80 293 0 0 0.25 0.25 {}
T {auxiliary diode, minimum unit} 50 293 0 0 0.25 0.25 {}
T {MP7A, MP7B} -80 321 0 0 0.25 0.25 {}
T {two units, about 1:3 with MP6, a faster lift for less diode charge} 50 321 0 0 0.25 0.25 {}
T {MN8} -80 349 0 0 0.25 0.25 {}
T {QC to VDDL while Y is low, gated by QD, long so MN5 wins} 50 349 0 0 0.25 0.25 {}
T {NMOS, so no junction joins VDDL to VDDH's well while VDDH is absent} 50 377 0 0 0.25 0.25 {}
T {MP10} -80 405 0 0 0.25 0.25 {}
T {returns QE to VDDH after Y's rise kicks it above, long so it barely slows the lift} 50 405 0 0 0.25 0.25 {}
T {MN1} 720 125 0 0 0.25 0.25 {}
T {VDDL gate drive, narrowed to the rise delay at ss_hot} 850 125 0 0 0.25 0.25 {}
T {MN4} 720 153 0 0 0.25 0.25 {}
T {ends the branch once Y is high, small to cut mirror charge and QD load} 850 153 0 0 0.25 0.25 {}
T {MN2} 720 181 0 0 0.25 0.25 {}
T {Y pull-down, beats MP8 through MP4, wide for the fall} 850 181 0 0 0.25 0.25 {}
T {MN3} 720 209 0 0 0.25 0.25 {}
T {weak, keeps the mirror on past mid-rail} 850 209 0 0 0.25 0.25 {}
T {MN7} 720 237 0 0 0.25 0.25 {}
T {VDDL gate drive, sets the lift rate, wide to make up for MN6} 850 237 0 0 0.25 0.25 {}
T {MN6} 720 265 0 0 0.25 0.25 {}
T {ends the lift once Y is low, narrow because it loads Y and its gate swings to VDDH} 850 265 0 0 0.25 0.25 {}
T {MN5} 720 293 0 0 0.25 0.25 {}
T {clears QC, overpowers MN8} 850 293 0 0 0.25 0.25 {}

C {ipin.sym} -80 -180 0 0 {name=p1 lab=A}
C {ipin.sym} 1000 -180 0 0 {name=p2 lab=AB}
C {opin.sym} 440 -250 0 1 {name=p3 lab=Y}
C {iopin.sym} 700 -380 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -60 -540 0 1 {name=p5 lab=VDDH}
C {iopin.sym} -60 20 0 1 {name=p6 lab=VSSH}

C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 20 -460 0 1 {name=MP1 L=0.5 W=1.2 body=VDDH nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 160 -460 0 0 {name=MP2A L=0.5 W=1.8 body=VDDH nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 320 -460 0 0 {name=MP2B L=0.5 W=1.8 body=VDDH nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 500 -460 0 0 {name=MP8 L=0.5 W=0.42 body=VDDH nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 -460 0 0 {name=l1 lab=QD}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 540 -320 0 1 {name=MP4 L=0.5 W=0.9 body=VDDH nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1420 -320 0 0 {name=MP3 L=0.5 W=0.42 body=VDDH nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1360 -460 0 0 {name=MP5 L=0.5 W=0.42 body=VDDH nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 -460 0 0 {name=l2 lab=Y}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1220 -460 0 0 {name=MP10 L=3 W=0.42 body=VDDH nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1200 -460 0 0 {name=l15 lab=VDDL}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1060 -460 0 0 {name=MP6 L=0.5 W=0.42 body=VDDH nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 960 -460 0 1 {name=MP7A L=0.5 W=0.7 body=VDDH nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 800 -460 0 1 {name=MP7B L=0.5 W=0.7 body=VDDH nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 720 -320 0 1 {name=MN8 L=1 W=0.42 body=VSSH nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 -320 0 1 {name=l3 lab=QD}

C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -20 -180 0 0 {name=MN1 L=0.5 W=1.5 body=VSSH nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -20 -60 0 0 {name=MN4 L=0.5 W=0.42 body=VSSH nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -40 -60 0 0 {name=l4 lab=QD}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 540 -180 0 1 {name=MN2 L=0.5 W=1.5 body=VSSH nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1420 -180 0 0 {name=MN3 L=0.5 W=0.42 body=VSSH nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1060 -180 0 0 {name=MN7 L=0.5 W=1.6 body=VSSH nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1060 -60 0 0 {name=MN6 L=0.5 W=0.6 body=VSSH nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1040 -60 0 0 {name=l5 lab=Y}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 760 -180 0 0 {name=MN5 L=0.5 W=0.8 body=VSSH nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 -180 0 0 {name=l6 lab=A}

C {lab_pin.sym} 1360 -250 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 1480 -250 0 1 {name=l8 lab=QD}

C {lab_wire.sym} 60 -400 0 0 {name=l9 lab=QA}
C {lab_wire.sym} 0 -120 0 0 {name=l10 lab=QN}
C {lab_wire.sym} 460 -380 0 0 {name=l11 lab=QP}
C {lab_wire.sym} 660 -250 0 0 {name=l12 lab=QC}
C {lab_wire.sym} 900 -400 0 0 {name=l13 lab=QE}
C {lab_wire.sym} 1080 -120 0 0 {name=l14 lab=QF}

N -60 -540 0 -540 {}
N 0 -540 180 -540 {}
N 180 -540 340 -540 {}
N 340 -540 520 -540 {}
N 520 -540 780 -540 {}
N 780 -540 940 -540 {}
N 940 -540 1080 -540 {}
N 1080 -540 1240 -540 {}
N 1240 -540 1380 -540 {}
N 1240 -540 1240 -490 {}
N 1380 -540 1440 -540 {}
N 0 -540 0 -490 {}
N 180 -540 180 -490 {}
N 340 -540 340 -490 {}
N 520 -540 520 -490 {}
N 780 -540 780 -490 {}
N 940 -540 940 -490 {}
N 1080 -540 1080 -490 {}
N 1380 -540 1380 -490 {}
N 1440 -540 1440 -350 {}

N -60 20 0 20 {}
N 0 20 520 20 {}
N 520 20 780 20 {}
N 780 20 1080 20 {}
N 1080 20 1440 20 {}
N 0 -30 0 20 {}
N 520 -150 520 20 {}
N 780 -150 780 20 {}
N 1080 -30 1080 20 {}
N 1440 -150 1440 20 {}

N 40 -460 80 -460 {}
N 80 -460 140 -460 {}
N 80 -460 80 -400 {}
N 0 -430 0 -400 {}
N 0 -400 80 -400 {}
N 80 -400 300 -400 {}
N 300 -400 300 -460 {}
N 0 -400 0 -210 {}
N 0 -150 0 -90 {}
N -40 -180 -80 -180 {}

N 180 -430 180 -380 {}
N 180 -380 340 -380 {}
N 340 -380 520 -380 {}
N 340 -430 340 -380 {}
N 520 -430 520 -380 {}
N 520 -380 520 -350 {}

N 520 -290 520 -250 {}
N 520 -250 520 -210 {}
N 520 -250 440 -250 {}

N 560 -320 560 -250 {}
N 560 -250 560 -180 {}
N 560 -250 700 -250 {}
N 700 -250 780 -250 {}
N 700 -290 700 -250 {}
N 700 -350 700 -380 {}
N 780 -430 780 -380 {}
N 780 -380 780 -250 {}
N 780 -250 780 -210 {}
N 780 -380 940 -380 {}
N 940 -430 940 -380 {}

N 980 -460 1010 -460 {}
N 1010 -460 1040 -460 {}
N 1010 -460 1010 -400 {}
N 820 -460 820 -400 {}
N 820 -400 1010 -400 {}
N 1010 -400 1080 -400 {}
N 1080 -400 1240 -400 {}
N 1240 -400 1380 -400 {}
N 1240 -430 1240 -400 {}
N 1380 -430 1380 -400 {}
N 1080 -430 1080 -400 {}
N 1080 -400 1080 -210 {}
N 1080 -150 1080 -90 {}
N 1040 -180 1000 -180 {}

N 1400 -320 1400 -250 {}
N 1400 -250 1400 -180 {}
N 1400 -250 1360 -250 {}
N 1440 -290 1440 -250 {}
N 1440 -250 1440 -210 {}
N 1440 -250 1480 -250 {}
