v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output filter: load resistors, differential C1, series resistors} -60 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1P[0:0]
w=2u
l=47.75u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 1 {name=lR1P_top sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 30 0 1 {name=lR1P_bottom sig_type=std_logic lab=OP}
C {sg13g2_pr/rppd.sym} 160 0 0 0 {name=R1N[0:0]
w=2u
l=47.75u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 160 -30 0 1 {name=lR1N_top sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 30 0 1 {name=lR1N_bottom sig_type=std_logic lab=ON}
C {sg13g2_pr/cap_cmim.sym} 280 0 0 0 {name=C1P
model=cap_cmim
w=28.2u
l=28.2u
m=3
spiceprefix=X
}
C {lab_pin.sym} 280 -30 0 1 {name=lC1P_top sig_type=std_logic lab=OP}
C {lab_pin.sym} 280 30 0 1 {name=lC1P_bottom sig_type=std_logic lab=ON}
C {sg13g2_pr/cap_cmim.sym} 380 0 0 0 {name=C1N
model=cap_cmim
w=28.2u
l=28.2u
m=2
spiceprefix=X
}
C {lab_pin.sym} 380 -30 0 1 {name=lC1N_top sig_type=std_logic lab=ON}
C {lab_pin.sym} 380 30 0 1 {name=lC1N_bottom sig_type=std_logic lab=OP}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R2P[7:0]
w=2u
l=46.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 480 -30 0 1 {name=lR2P_top sig_type=std_logic lab=OP,r2p[6:0]}
C {lab_pin.sym} 480 30 0 1 {name=lR2P_bottom sig_type=std_logic lab=r2p[6:0],OUTP}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R2N[7:0]
w=2u
l=46.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 640 -30 0 1 {name=lR2N_top sig_type=std_logic lab=ON,r2n[6:0]}
C {lab_pin.sym} 640 30 0 1 {name=lR2N_bottom sig_type=std_logic lab=r2n[6:0],OUTN}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -260 0 0 {name=p3 lab=OP}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=ON}
C {opin.sym} -200 -220 0 0 {name=p5 lab=OUTP}
C {opin.sym} -200 -200 0 0 {name=p6 lab=OUTN}
