v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Retimer: four phases on one rising clock edge} -60 -260 0 0 0.3 0.3 {}
T {Each output drives one switch driver and nothing else, so every flop sees the same load.} -60 -230 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 20 0 0 {name=p2 lab=RN}
C {ipin.sym} -200 40 0 0 {name=p3 lab=D1}
C {ipin.sym} -200 60 0 0 {name=p4 lab=D2}
C {ipin.sym} -200 80 0 0 {name=p5 lab=D3}
C {ipin.sym} -200 100 0 0 {name=p6 lab=D4}
C {opin.sym} -200 120 0 0 {name=p7 lab=P1}
C {opin.sym} -200 140 0 0 {name=p8 lab=P2}
C {opin.sym} -200 160 0 0 {name=p9 lab=P3}
C {opin.sym} -200 180 0 0 {name=p10 lab=P4}
C {iopin.sym} -200 200 0 0 {name=p11 lab=VDD}
C {iopin.sym} -200 220 0 0 {name=p12 lab=VSS}
C {flop.sym} 100 100 0 0 {name=XRT1}
C {lab_pin.sym} 20 100 0 0 {name=lXRT1_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 120 0 0 {name=lXRT1_2 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 140 0 0 {name=lXRT1_3 sig_type=std_logic lab=RN}
C {lab_pin.sym} 180 100 0 1 {name=lXRT1_4 sig_type=std_logic lab=P1}
C {lab_pin.sym} 180 120 0 1 {name=lXRT1_5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 140 0 1 {name=lXRT1_6 sig_type=std_logic lab=VSS}
C {flop.sym} 400 100 0 0 {name=XRT2}
C {lab_pin.sym} 320 100 0 0 {name=lXRT2_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 120 0 0 {name=lXRT2_2 sig_type=std_logic lab=D2}
C {lab_pin.sym} 320 140 0 0 {name=lXRT2_3 sig_type=std_logic lab=RN}
C {lab_pin.sym} 480 100 0 1 {name=lXRT2_4 sig_type=std_logic lab=P2}
C {lab_pin.sym} 480 120 0 1 {name=lXRT2_5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 140 0 1 {name=lXRT2_6 sig_type=std_logic lab=VSS}
C {flop.sym} 700 100 0 0 {name=XRT3}
C {lab_pin.sym} 620 100 0 0 {name=lXRT3_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 620 120 0 0 {name=lXRT3_2 sig_type=std_logic lab=D3}
C {lab_pin.sym} 620 140 0 0 {name=lXRT3_3 sig_type=std_logic lab=RN}
C {lab_pin.sym} 780 100 0 1 {name=lXRT3_4 sig_type=std_logic lab=P3}
C {lab_pin.sym} 780 120 0 1 {name=lXRT3_5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 140 0 1 {name=lXRT3_6 sig_type=std_logic lab=VSS}
C {flop.sym} 1000 100 0 0 {name=XRT4}
C {lab_pin.sym} 920 100 0 0 {name=lXRT4_1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 920 120 0 0 {name=lXRT4_2 sig_type=std_logic lab=D4}
C {lab_pin.sym} 920 140 0 0 {name=lXRT4_3 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1080 100 0 1 {name=lXRT4_4 sig_type=std_logic lab=P4}
C {lab_pin.sym} 1080 120 0 1 {name=lXRT4_5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 140 0 1 {name=lXRT4_6 sig_type=std_logic lab=VSS}
