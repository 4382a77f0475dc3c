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
L 4 -60 140 60 140 {}
L 4 -60 -20 -60 140 {}
L 4 60 -20 60 140 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
L 4 -80 0 -60 0 {}
T {CLK} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=RN dir=in}
L 4 -80 20 -60 20 {}
T {RN} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=Q1 dir=out}
L 4 60 0 80 0 {}
T {Q1} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=Q2 dir=out}
L 4 60 20 80 20 {}
T {Q2} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=Q3 dir=out}
L 4 60 40 80 40 {}
T {Q3} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=Q4 dir=out}
L 4 60 60 80 60 {}
T {Q4} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=Q5 dir=out}
L 4 60 80 80 80 {}
T {Q5} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=VDD dir=inout}
L 4 60 100 80 100 {}
T {VDD} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=VSS dir=inout}
L 4 60 120 80 120 {}
T {VSS} 55 114 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 -60 0 0 0.25 0.25 {}
