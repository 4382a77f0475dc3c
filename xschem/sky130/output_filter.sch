v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output filter: load resistors, differential C1, series resistors} -60 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1P[1:0]
W=2.85
L=27.68
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 0 -30 0 1 {name=lR1P_top sig_type=std_logic lab=VDD,r1p[0:0]}
C {lab_pin.sym} 0 30 0 1 {name=lR1P_bottom sig_type=std_logic lab=r1p[0:0],OP}
C {lab_pin.sym} -20 0 0 0 {name=lR1P_bulk sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 160 0 0 0 {name=R1N[1:0]
W=2.85
L=27.68
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 160 -30 0 1 {name=lR1N_top sig_type=std_logic lab=VDD,r1n[0:0]}
C {lab_pin.sym} 160 30 0 1 {name=lR1N_bottom sig_type=std_logic lab=r1n[0:0],ON}
C {lab_pin.sym} 140 0 0 0 {name=lR1N_bulk sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 0 0 0 {name=C1P
model=cap_mim_m3_1
W=27.45
L=27.45
MF=2
spiceprefix=X
}
C {lab_pin.sym} 280 -30 0 1 {name=lC1P_top sig_type=std_logic lab=OP}
C {lab_pin.sym} 280 30 0 1 {name=lC1P_bottom sig_type=std_logic lab=ON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 0 0 0 {name=C1N
model=cap_mim_m3_1
W=27.45
L=27.45
MF=2
spiceprefix=X
}
C {lab_pin.sym} 380 -30 0 1 {name=lC1N_top sig_type=std_logic lab=ON}
C {lab_pin.sym} 380 30 0 1 {name=lC1N_bottom sig_type=std_logic lab=OP}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=R2P[9:0]
W=2.85
L=45.02
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 480 -30 0 1 {name=lR2P_top sig_type=std_logic lab=OP,r2p[8:0]}
C {lab_pin.sym} 480 30 0 1 {name=lR2P_bottom sig_type=std_logic lab=r2p[8:0],OUTP}
C {lab_pin.sym} 460 0 0 0 {name=lR2P_bulk sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=R2N[9:0]
W=2.85
L=45.02
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 640 -30 0 1 {name=lR2N_top sig_type=std_logic lab=ON,r2n[8:0]}
C {lab_pin.sym} 640 30 0 1 {name=lR2N_bottom sig_type=std_logic lab=r2n[8:0],OUTN}
C {lab_pin.sym} 620 0 0 0 {name=lR2N_bulk sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -260 0 0 {name=p3 lab=OP}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=ON}
C {opin.sym} -200 -220 0 0 {name=p5 lab=OUTP}
C {opin.sym} -200 -200 0 0 {name=p6 lab=OUTN}
