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
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
L 4 -80 0 -60 0 {}
T {CLK} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=RN dir=in}
L 4 -80 20 -60 20 {}
T {RN} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=D1 dir=in}
L 4 -80 40 -60 40 {}
T {D1} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=D2 dir=in}
L 4 -80 60 -60 60 {}
T {D2} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=D3 dir=in}
L 4 -80 80 -60 80 {}
T {D3} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=D4 dir=in}
L 4 -80 100 -60 100 {}
T {D4} -55 94 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=P1 dir=out}
L 4 60 0 80 0 {}
T {P1} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=P2 dir=out}
L 4 60 20 80 20 {}
T {P2} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=P3 dir=out}
L 4 60 40 80 40 {}
T {P3} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=P4 dir=out}
L 4 60 60 80 60 {}
T {P4} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=VDD dir=inout}
L 4 60 80 80 80 {}
T {VDD} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=VSS dir=inout}
L 4 60 100 80 100 {}
T {VSS} 55 94 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 -60 0 0 0.25 0.25 {}
