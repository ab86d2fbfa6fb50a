v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WILSON-MIRROR SHIFTER CORE WITH AUXILIARY BRANCH} -300 -560 0 0 0.4 0.4 {}
T {Modified level-up shifter with auxiliary circuit (level-shifter thesis, chapter 3, section 3.1, figures 3.1 and 3.2).} -300 -520 0 0 0.2 0.2 {}
T {MP8 and MP9 hold Y and QC at a rail. MP5 resets the auxiliary mirror once Y is low.} -300 -495 0 0 0.2 0.2 {}
T {The VDDL-driven devices sit on top of each stack, so QA and QE never share charge with a discharged stack node.} -300 -470 0 0 0.2 0.2 {}
T {Mirror halves are unit devices of one model bin.} -300 -445 0 0 0.2 0.2 {}

C {ipin.sym} -300 -400 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=AB}
C {opin.sym} -300 -340 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=VDDH}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=VSSH}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MP1 L=0.5 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=QA}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=VDDH}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=VDDH}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=QA}
T {mirror diode} -20 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 -300 0 0 {name=MP2A L=0.5 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 -300 0 0 {name=l5 lab=QA}
C {lab_pin.sym} 180 -330 0 1 {name=l6 lab=VDDH}
C {lab_pin.sym} 180 -300 0 1 {name=l7 lab=VDDH}
C {lab_pin.sym} 180 -270 0 1 {name=l8 lab=QP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -300 0 0 {name=MP2B L=0.5 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 300 -300 0 0 {name=l9 lab=QA}
C {lab_pin.sym} 340 -330 0 1 {name=l10 lab=VDDH}
C {lab_pin.sym} 340 -300 0 1 {name=l11 lab=VDDH}
C {lab_pin.sym} 340 -270 0 1 {name=l12 lab=QP}
T {two units, 1:2 copy into Y} 140 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -300 0 0 {name=MP8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 -300 0 0 {name=l13 lab=QD}
C {lab_pin.sym} 500 -330 0 1 {name=l14 lab=VDDH}
C {lab_pin.sym} 500 -300 0 1 {name=l15 lab=VDDH}
C {lab_pin.sym} 500 -270 0 1 {name=l16 lab=QP}
T {holds Y high, minimum so MN2 wins} 440 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -150 0 0 {name=MP4 L=0.5 W=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 -150 0 0 {name=l17 lab=QC}
C {lab_pin.sym} 500 -180 0 1 {name=l18 lab=QP}
C {lab_pin.sym} 500 -150 0 1 {name=l19 lab=VDDH}
C {lab_pin.sym} 500 -120 0 1 {name=l20 lab=Y}
T {series cut, small to lighten QC and QP} 520 -160 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -300 0 0 {name=MP3 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -300 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 660 -330 0 1 {name=l22 lab=VDDH}
C {lab_pin.sym} 660 -300 0 1 {name=l23 lab=VDDH}
C {lab_pin.sym} 660 -270 0 1 {name=l24 lab=QD}
T {minimum, with MN3 still trips above mid-rail} 600 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -300 0 0 {name=MP5 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l25 lab=Y}
C {lab_pin.sym} 820 -330 0 1 {name=l26 lab=VDDH}
C {lab_pin.sym} 820 -300 0 1 {name=l27 lab=VDDH}
C {lab_pin.sym} 820 -270 0 1 {name=l28 lab=QE}
T {resets QE, minimum} 760 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -300 0 0 {name=MP6 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 940 -300 0 0 {name=l29 lab=QE}
C {lab_pin.sym} 980 -330 0 1 {name=l30 lab=VDDH}
C {lab_pin.sym} 980 -300 0 1 {name=l31 lab=VDDH}
C {lab_pin.sym} 980 -270 0 1 {name=l32 lab=QE}
T {auxiliary diode, minimum unit} 940 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 -300 0 0 {name=MP7A L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 -300 0 0 {name=l33 lab=QE}
C {lab_pin.sym} 1140 -330 0 1 {name=l34 lab=VDDH}
C {lab_pin.sym} 1140 -300 0 1 {name=l35 lab=VDDH}
C {lab_pin.sym} 1140 -270 0 1 {name=l36 lab=QC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -300 0 0 {name=MP7B L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1260 -300 0 0 {name=l37 lab=QE}
C {lab_pin.sym} 1300 -330 0 1 {name=l38 lab=VDDH}
C {lab_pin.sym} 1300 -300 0 1 {name=l39 lab=VDDH}
C {lab_pin.sym} 1300 -270 0 1 {name=l40 lab=QC}
T {two minimum units, 1:2 lift of QC} 1100 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -150 0 0 {name=MP9 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1260 -150 0 0 {name=l41 lab=Y}
C {lab_pin.sym} 1300 -180 0 1 {name=l42 lab=VDDL}
C {lab_pin.sym} 1300 -150 0 1 {name=l43 lab=VDDH}
C {lab_pin.sym} 1300 -120 0 1 {name=l44 lab=QC}
T {QC to VDDL while Y is low, minimum so MN5 wins} 1320 -170 0 0 0.2 0.2 {}
T {well on VDDH because QC is lifted above VDDL} 1320 -145 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l45 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l46 lab=QA}
C {lab_pin.sym} 20 0 0 1 {name=l47 lab=VSSH}
C {lab_pin.sym} 20 30 0 1 {name=l48 lab=QN}
T {VDDL gate drive, sized at slow-N} -220 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 150 0 0 {name=MN4 L=0.5 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l49 lab=QD}
C {lab_pin.sym} 20 120 0 1 {name=l50 lab=QN}
C {lab_pin.sym} 20 150 0 1 {name=l51 lab=VSSH}
C {lab_pin.sym} 20 180 0 1 {name=l52 lab=VSSH}
T {ends the branch once Y is high, small to cut mirror charge and QD load} -220 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 0 0 0 {name=MN2 L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 0 0 0 {name=l53 lab=QC}
C {lab_pin.sym} 500 -30 0 1 {name=l54 lab=Y}
C {lab_pin.sym} 500 0 0 1 {name=l55 lab=VSSH}
C {lab_pin.sym} 500 30 0 1 {name=l56 lab=VSSH}
T {Y pull-down, beats MP8 through MP4, wide for the fall} 520 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 150 0 0 {name=MN3 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 150 0 0 {name=l57 lab=Y}
C {lab_pin.sym} 660 120 0 1 {name=l58 lab=QD}
C {lab_pin.sym} 660 150 0 1 {name=l59 lab=VSSH}
C {lab_pin.sym} 660 180 0 1 {name=l60 lab=VSSH}
T {weak, keeps the mirror on past mid-rail} 680 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 0 0 0 {name=MN7 L=0.5 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l61 lab=AB}
C {lab_pin.sym} 980 -30 0 1 {name=l62 lab=QE}
C {lab_pin.sym} 980 0 0 1 {name=l63 lab=VSSH}
C {lab_pin.sym} 980 30 0 1 {name=l64 lab=QF}
T {VDDL gate drive, sets the lift rate} 1000 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 150 0 0 {name=MN6 L=0.5 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 940 150 0 0 {name=l65 lab=Y}
C {lab_pin.sym} 980 120 0 1 {name=l66 lab=QF}
C {lab_pin.sym} 980 150 0 1 {name=l67 lab=VSSH}
C {lab_pin.sym} 980 180 0 1 {name=l68 lab=VSSH}
T {ends the lift once Y is low, full width for the lift current} 1000 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 0 0 0 {name=MN5 L=0.5 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1260 0 0 0 {name=l69 lab=A}
C {lab_pin.sym} 1300 -30 0 1 {name=l70 lab=QC}
C {lab_pin.sym} 1300 0 0 1 {name=l71 lab=VSSH}
C {lab_pin.sym} 1300 30 0 1 {name=l72 lab=VSSH}
T {clears QC, overpowers MP9} 1320 -10 0 0 0.2 0.2 {}

