v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 -60 0 -40 {}
T {VDD} -10 -36 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 0 40 0 60 {}
T {VSS} -10 26 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=VBIAS dir=out}
L 4 60 0 80 0 {}
T {VBIAS} 20 -6 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} -40 50 0 0 0.2 0.2 {}
