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
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 4 -80 0 -60 0 {}
T {VDD} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=CLK dir=in}
L 4 -80 20 -60 20 {}
T {CLK} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=EN dir=in}
L 4 -80 40 -60 40 {}
T {EN} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
L 4 -80 60 -60 60 {}
T {VSS} -55 54 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUTP dir=out}
L 4 60 0 80 0 {}
T {OUTP} 55 -6 0 1 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=OUTN dir=out}
L 4 60 20 80 20 {}
T {OUTN} 55 14 0 1 0 0.2 0.2 {}
T {@symname} -40 85 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
