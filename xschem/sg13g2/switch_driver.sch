v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switch driver: D = IN, DB = not IN, for one differential switch pair} -60 -260 0 0 0.3 0.3 {}
T {Output stages with PMOS four times the NMOS width cross high, so both switches of the pair} -60 -230 0 0 0.3 0.3 {}
T {conduct during a change and the tail never collapses.} -60 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=IN}
C {opin.sym} -200 20 0 0 {name=p2 lab=D}
C {opin.sym} -200 40 0 0 {name=p3 lab=DB}
C {iopin.sym} -200 60 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 80 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MINN
l=0.13u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=lMINN_1 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 0 0 0 {name=lMINN_2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=lMINN_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=lMINN_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MINP
l=0.13u
w=0.33u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=lMINP_1 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 0 0 0 {name=lMINP_2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 -30 0 1 {name=lMINP_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=lMINP_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MPGN
l=0.13u
w=0.17u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=lMPGN_1 sig_type=std_logic lab=Y}
C {lab_pin.sym} 380 0 0 0 {name=lMPGN_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=lMPGN_3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 420 0 0 1 {name=lMPGN_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPGP
l=0.13u
w=0.33u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 1 {name=lMPGP_1 sig_type=std_logic lab=Y}
C {lab_pin.sym} 580 0 0 0 {name=lMPGP_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -30 0 1 {name=lMPGP_3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 620 0 0 1 {name=lMPGP_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MDN
l=0.13u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=lMDN_1 sig_type=std_logic lab=D}
C {lab_pin.sym} 780 0 0 0 {name=lMDN_2 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 30 0 1 {name=lMDN_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=lMDN_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MDP
l=0.13u
w=1.65u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 1 {name=lMDP_1 sig_type=std_logic lab=D}
C {lab_pin.sym} 980 0 0 0 {name=lMDP_2 sig_type=std_logic lab=X}
C {lab_pin.sym} 1020 -30 0 1 {name=lMDP_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=lMDP_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MDBN
l=0.13u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 1 {name=lMDBN_1 sig_type=std_logic lab=DB}
C {lab_pin.sym} -20 160 0 0 {name=lMDBN_2 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 190 0 1 {name=lMDBN_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=lMDBN_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=MDBP
l=0.13u
w=1.65u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 190 0 1 {name=lMDBP_1 sig_type=std_logic lab=DB}
C {lab_pin.sym} 180 160 0 0 {name=lMDBP_2 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 130 0 1 {name=lMDBP_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 160 0 1 {name=lMDBP_4 sig_type=std_logic lab=VDD}
