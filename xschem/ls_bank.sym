v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path ls_bank.sym]]/../spice/ls_bank.spice])"
}
V {}
S {}
E {}
L 4 -100 -110 100 -110 {}
L 4 100 -110 100 110 {}
L 4 100 110 -100 110 {}
L 4 -100 110 -100 -110 {}
L 4 -120 -90 -100 -90 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=IN0 dir=in}
T {IN0} -95 -96 0 0 0.2 0.2 {}
L 4 -120 -70 -100 -70 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=IN1 dir=in}
T {IN1} -95 -76 0 0 0.2 0.2 {}
L 4 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=IN2 dir=in}
T {IN2} -95 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=IN3 dir=in}
T {IN3} -95 -36 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=IN4 dir=in}
T {IN4} -95 -16 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=IN5 dir=in}
T {IN5} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=IN6 dir=in}
T {IN6} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=IN7 dir=in}
T {IN7} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=PD dir=in}
T {PD} -95 64 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=CLK dir=in}
T {CLK} -95 84 0 0 0.2 0.2 {}
L 4 100 -70 120 -70 {}
B 5 117.5 -72.5 122.5 -67.5 {name=OUT0 dir=out}
T {OUT0} 95 -76 0 1 0.2 0.2 {}
L 4 100 -50 120 -50 {}
B 5 117.5 -52.5 122.5 -47.5 {name=OUT1 dir=out}
T {OUT1} 95 -56 0 1 0.2 0.2 {}
L 4 100 -30 120 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=OUT2 dir=out}
T {OUT2} 95 -36 0 1 0.2 0.2 {}
L 4 100 -10 120 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=OUT3 dir=out}
T {OUT3} 95 -16 0 1 0.2 0.2 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=OUT4 dir=out}
T {OUT4} 95 4 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=OUT5 dir=out}
T {OUT5} 95 24 0 1 0.2 0.2 {}
L 4 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=OUT6 dir=out}
T {OUT6} 95 44 0 1 0.2 0.2 {}
L 4 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=OUT7 dir=out}
T {OUT7} 95 64 0 1 0.2 0.2 {}
L 4 -30 -130 -30 -110 {}
B 5 -32.5 -132.5 -27.5 -127.5 {name=VDDL dir=inout}
T {VDDL} -36 -105 3 1 0.2 0.2 {}
L 4 -30 110 -30 130 {}
B 5 -32.5 127.5 -27.5 132.5 {name=VSSL dir=inout}
T {VSSL} -36 105 3 0 0.2 0.2 {}
L 4 30 -130 30 -110 {}
B 5 27.5 -132.5 32.5 -127.5 {name=VDDH dir=inout}
T {VDDH} 24 -105 3 1 0.2 0.2 {}
L 4 30 110 30 130 {}
B 5 27.5 127.5 32.5 132.5 {name=VSSH dir=inout}
T {VSSH} 24 105 3 0 0.2 0.2 {}
T {@symname} -100 135 0 0 0.25 0.25 {}
T {@name} -100 -155 0 0 0.25 0.25 {}
