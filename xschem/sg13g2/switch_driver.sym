v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 80 60 80 {}
L 4 -60 -20 -60 80 {}
L 4 60 -20 60 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
L 4 -80 0 -60 0 {}
T {IN} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=D dir=out}
L 4 60 0 80 0 {}
T {D} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=DB dir=out}
L 4 60 20 80 20 {}
T {DB} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=VDD dir=inout}
L 4 60 40 80 40 {}
T {VDD} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout}
L 4 60 60 80 60 {}
T {VSS} 55 54 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 -60 0 0 0.25 0.25 {}
