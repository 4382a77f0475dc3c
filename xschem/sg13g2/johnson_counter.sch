v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Johnson counter: five stages, D1 = not Q5 and (Q1 or not Q4)} -60 -260 0 0 0.3 0.3 {}
T {The D1 term returns each of the 22 illegal states to the count within ten clocks.} -60 -230 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 20 0 0 {name=p2 lab=RN}
C {opin.sym} -200 40 0 0 {name=p3 lab=Q1}
C {opin.sym} -200 60 0 0 {name=p4 lab=Q2}
C {opin.sym} -200 80 0 0 {name=p5 lab=Q3}
C {opin.sym} -200 100 0 0 {name=p6 lab=Q4}
C {opin.sym} -200 120 0 0 {name=p7 lab=Q5}
C {iopin.sym} -200 140 0 0 {name=p8 lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MQ1BN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=lMQ1BN_1 sig_type=std_logic lab=Q1B}
C {lab_pin.sym} -20 0 0 0 {name=lMQ1BN_2 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 20 30 0 1 {name=lMQ1BN_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=lMQ1BN_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MQ1BP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=lMQ1BP_1 sig_type=std_logic lab=Q1B}
C {lab_pin.sym} 180 0 0 0 {name=lMQ1BP_2 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 220 -30 0 1 {name=lMQ1BP_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=lMQ1BP_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MGN4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=lMGN4_1 sig_type=std_logic lab=D1}
C {lab_pin.sym} 380 0 0 0 {name=lMGN4_2 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 420 30 0 1 {name=lMGN4_3 sig_type=std_logic lab=NG}
C {lab_pin.sym} 420 0 0 1 {name=lMGN4_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MGN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=lMGN1_1 sig_type=std_logic lab=NG}
C {lab_pin.sym} 580 0 0 0 {name=lMGN1_2 sig_type=std_logic lab=Q1B}
C {lab_pin.sym} 620 30 0 1 {name=lMGN1_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=lMGN1_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MGN5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=lMGN5_1 sig_type=std_logic lab=D1}
C {lab_pin.sym} 780 0 0 0 {name=lMGN5_2 sig_type=std_logic lab=Q5}
C {lab_pin.sym} 820 30 0 1 {name=lMGN5_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=lMGN5_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MGP4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 1 {name=lMGP4_1 sig_type=std_logic lab=PG}
C {lab_pin.sym} 980 0 0 0 {name=lMGP4_2 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 1020 -30 0 1 {name=lMGP4_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=lMGP4_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MGP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 1 {name=lMGP1_1 sig_type=std_logic lab=PG}
C {lab_pin.sym} -20 160 0 0 {name=lMGP1_2 sig_type=std_logic lab=Q1B}
C {lab_pin.sym} 20 130 0 1 {name=lMGP1_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 160 0 1 {name=lMGP1_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=MGP5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 190 0 1 {name=lMGP5_1 sig_type=std_logic lab=D1}
C {lab_pin.sym} 180 160 0 0 {name=lMGP5_2 sig_type=std_logic lab=Q5}
C {lab_pin.sym} 220 130 0 1 {name=lMGP5_3 sig_type=std_logic lab=PG}
C {lab_pin.sym} 220 160 0 1 {name=lMGP5_4 sig_type=std_logic lab=VDD}
C {flop.sym} 100 420 0 0 {name=XFF1}
C {lab_pin.sym} 20 420 0 0 {name=lXFF1_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 440 0 0 {name=lXFF1_2 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 460 0 0 {name=lXFF1_3 sig_type=std_logic lab=RN}
C {lab_pin.sym} 180 420 0 1 {name=lXFF1_4 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 180 440 0 1 {name=lXFF1_5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 460 0 1 {name=lXFF1_6 sig_type=std_logic lab=VSS}
C {flop.sym} 400 420 0 0 {name=XFF2}
C {lab_pin.sym} 320 420 0 0 {name=lXFF2_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 440 0 0 {name=lXFF2_2 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 320 460 0 0 {name=lXFF2_3 sig_type=std_logic lab=RN}
C {lab_pin.sym} 480 420 0 1 {name=lXFF2_4 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 480 440 0 1 {name=lXFF2_5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 460 0 1 {name=lXFF2_6 sig_type=std_logic lab=VSS}
C {flop.sym} 700 420 0 0 {name=XFF3}
C {lab_pin.sym} 620 420 0 0 {name=lXFF3_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 620 440 0 0 {name=lXFF3_2 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 620 460 0 0 {name=lXFF3_3 sig_type=std_logic lab=RN}
C {lab_pin.sym} 780 420 0 1 {name=lXFF3_4 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 780 440 0 1 {name=lXFF3_5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 460 0 1 {name=lXFF3_6 sig_type=std_logic lab=VSS}
C {flop.sym} 1000 420 0 0 {name=XFF4}
C {lab_pin.sym} 920 420 0 0 {name=lXFF4_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 920 440 0 0 {name=lXFF4_2 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 920 460 0 0 {name=lXFF4_3 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1080 420 0 1 {name=lXFF4_4 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 1080 440 0 1 {name=lXFF4_5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 460 0 1 {name=lXFF4_6 sig_type=std_logic lab=VSS}
C {flop.sym} 1300 420 0 0 {name=XFF5}
C {lab_pin.sym} 1220 420 0 0 {name=lXFF5_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1220 440 0 0 {name=lXFF5_2 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 1220 460 0 0 {name=lXFF5_3 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1380 420 0 1 {name=lXFF5_4 sig_type=std_logic lab=Q5}
C {lab_pin.sym} 1380 440 0 1 {name=lXFF5_5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 460 0 1 {name=lXFF5_6 sig_type=std_logic lab=VSS}
