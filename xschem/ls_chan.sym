v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path ls_chan.sym]]/../build/xschem/ls_chan.spice])"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 100 -50 100 50 {}
L 4 100 50 -100 50 {}
L 4 -100 50 -100 -50 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=IN dir=in}
T {IN} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=EN dir=in}
T {EN} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=REL dir=in}
T {REL} -95 14 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
T {OUT} 95 -6 0 1 0.2 0.2 {}
L 4 -30 -70 -30 -50 {}
B 5 -32.5 -72.5 -27.5 -67.5 {name=VDDL dir=inout}
T {VDDL} -36 -45 3 1 0.2 0.2 {}
L 4 -30 50 -30 70 {}
B 5 -32.5 67.5 -27.5 72.5 {name=VSSL dir=inout}
T {VSSL} -36 45 3 0 0.2 0.2 {}
L 4 30 -70 30 -50 {}
B 5 27.5 -72.5 32.5 -67.5 {name=VDDH dir=inout}
T {VDDH} 24 -45 3 1 0.2 0.2 {}
L 4 30 50 30 70 {}
B 5 27.5 67.5 32.5 72.5 {name=VSSH dir=inout}
T {VSSH} 24 45 3 0 0.2 0.2 {}
T {@symname} -100 75 0 0 0.25 0.25 {}
T {@name} -100 -95 0 0 0.25 0.25 {}
