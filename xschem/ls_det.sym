v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 100 -50 100 50 {}
L 4 100 50 -100 50 {}
L 4 -100 50 -100 -50 {}
L 4 100 -10 120 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=VALID dir=out}
T {VALID} 95 -16 0 1 0.2 0.2 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=VALIDL dir=out}
T {VALIDL} 95 4 0 1 0.2 0.2 {}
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
