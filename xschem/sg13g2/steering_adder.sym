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
L 4 -60 180 60 180 {}
L 4 -60 -20 -60 180 {}
L 4 60 -20 60 180 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VBIAS dir=in}
L 4 -80 0 -60 0 {}
T {VBIAS} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=D1 dir=in}
L 4 -80 20 -60 20 {}
T {D1} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=D2 dir=in}
L 4 -80 40 -60 40 {}
T {D2} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=D3 dir=in}
L 4 -80 60 -60 60 {}
T {D3} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=D4 dir=in}
L 4 -80 80 -60 80 {}
T {D4} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=D1B dir=in}
L 4 -80 100 -60 100 {}
T {D1B} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=D2B dir=in}
L 4 -80 120 -60 120 {}
T {D2B} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=D3B dir=in}
L 4 -80 140 -60 140 {}
T {D3B} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=D4B dir=in}
L 4 -80 160 -60 160 {}
T {D4B} -55 154 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=OP dir=inout}
L 4 60 0 80 0 {}
T {OP} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=ON dir=inout}
L 4 60 20 80 20 {}
T {ON} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
L 4 60 40 80 40 {}
T {VSS} 55 34 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 -60 0 0 0.25 0.25 {}
