v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Steering adder: unit sources in four groups, one switch pair a group} -60 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MU1
l=3.95u
w=1u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=lMU1_1 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} -20 0 0 0 {name=lMU1_2 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 20 30 0 1 {name=lMU1_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=lMU1_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -160 0 0 {name=MSP1
l=0.5u
w=1.23u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -40 -190 0 1 {name=lMSP1_1 sig_type=std_logic lab=OP}
C {lab_pin.sym} -80 -160 0 0 {name=lMSP1_2 sig_type=std_logic lab=D1}
C {lab_pin.sym} -40 -130 0 1 {name=lMSP1_3 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} -40 -160 0 1 {name=lMSP1_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -160 0 0 {name=MSN1
l=0.5u
w=1.23u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -190 0 1 {name=lMSN1_1 sig_type=std_logic lab=ON}
C {lab_pin.sym} 40 -160 0 0 {name=lMSN1_2 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 80 -130 0 1 {name=lMSN1_3 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 80 -160 0 1 {name=lMSN1_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MU2
l=3.95u
w=1u
ng=1
m=13
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=lMU2_1 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 180 0 0 0 {name=lMU2_2 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 220 30 0 1 {name=lMU2_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=lMU2_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -160 0 0 {name=MSP2
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 160 -190 0 1 {name=lMSP2_1 sig_type=std_logic lab=OP}
C {lab_pin.sym} 120 -160 0 0 {name=lMSP2_2 sig_type=std_logic lab=D2}
C {lab_pin.sym} 160 -130 0 1 {name=lMSP2_3 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 160 -160 0 1 {name=lMSP2_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -160 0 0 {name=MSN2
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -190 0 1 {name=lMSN2_1 sig_type=std_logic lab=ON}
C {lab_pin.sym} 240 -160 0 0 {name=lMSN2_2 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 280 -130 0 1 {name=lMSN2_3 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 280 -160 0 1 {name=lMSN2_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MU3
l=3.95u
w=1u
ng=1
m=13
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=lMU3_1 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 380 0 0 0 {name=lMU3_2 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 420 30 0 1 {name=lMU3_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=lMU3_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -160 0 0 {name=MSP3
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -190 0 1 {name=lMSP3_1 sig_type=std_logic lab=OP}
C {lab_pin.sym} 320 -160 0 0 {name=lMSP3_2 sig_type=std_logic lab=D3}
C {lab_pin.sym} 360 -130 0 1 {name=lMSP3_3 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 360 -160 0 1 {name=lMSP3_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -160 0 0 {name=MSN3
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 -190 0 1 {name=lMSN3_1 sig_type=std_logic lab=ON}
C {lab_pin.sym} 440 -160 0 0 {name=lMSN3_2 sig_type=std_logic lab=D3B}
C {lab_pin.sym} 480 -130 0 1 {name=lMSN3_3 sig_type=std_logic lab=TAIL3}
C {lab_pin.sym} 480 -160 0 1 {name=lMSN3_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MU4
l=3.95u
w=1u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=lMU4_1 sig_type=std_logic lab=TAIL4}
C {lab_pin.sym} 580 0 0 0 {name=lMU4_2 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 620 30 0 1 {name=lMU4_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=lMU4_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -160 0 0 {name=MSP4
l=0.5u
w=1.23u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 560 -190 0 1 {name=lMSP4_1 sig_type=std_logic lab=OP}
C {lab_pin.sym} 520 -160 0 0 {name=lMSP4_2 sig_type=std_logic lab=D4}
C {lab_pin.sym} 560 -130 0 1 {name=lMSP4_3 sig_type=std_logic lab=TAIL4}
C {lab_pin.sym} 560 -160 0 1 {name=lMSP4_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -160 0 0 {name=MSN4
l=0.5u
w=1.23u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 -190 0 1 {name=lMSN4_1 sig_type=std_logic lab=ON}
C {lab_pin.sym} 640 -160 0 0 {name=lMSN4_2 sig_type=std_logic lab=D4B}
C {lab_pin.sym} 680 -130 0 1 {name=lMSN4_3 sig_type=std_logic lab=TAIL4}
C {lab_pin.sym} 680 -160 0 1 {name=lMSN4_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MDUM
l=3.95u
w=1u
ng=1
m=30
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=lMDUM_1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=lMDUM_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 30 0 1 {name=lMDUM_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=lMDUM_4 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 -280 0 0 {name=p2 lab=VBIAS}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=D1}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=D2}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=D3}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=D4}
C {ipin.sym} -200 -180 0 0 {name=p7 lab=D1B}
C {ipin.sym} -200 -160 0 0 {name=p8 lab=D2B}
C {ipin.sym} -200 -140 0 0 {name=p9 lab=D3B}
C {ipin.sym} -200 -120 0 0 {name=p10 lab=D4B}
C {iopin.sym} -200 -100 0 0 {name=p11 lab=OP}
C {iopin.sym} -200 -80 0 0 {name=p12 lab=ON}
