v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: VGS of MBIAS across RBIAS, mirrored into a reference held at the switch tails' voltage} -60 -560 0 0 0.4 0.4 {}
T {Drawn by cinch_tone.cells.bias_cell.schematic_text from its device table; sizes by cinch-tone write} -60 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP0
l=1u
w=32u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -370 0 1 {name=lMP0_1 sig_type=std_logic lab=G}
C {lab_pin.sym} -20 -400 0 0 {name=lMP0_2 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 -430 0 1 {name=lMP0_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=lMP0_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MP1
l=1u
w=32u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -370 0 1 {name=lMP1_1 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 -400 0 0 {name=lMP1_2 sig_type=std_logic lab=G}
C {lab_pin.sym} 220 -430 0 1 {name=lMP1_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -400 0 1 {name=lMP1_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MP2
l=1u
w=32u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -370 0 1 {name=lMP2_1 sig_type=std_logic lab=X}
C {lab_pin.sym} 380 -400 0 0 {name=lMP2_2 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 -430 0 1 {name=lMP2_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -400 0 1 {name=lMP2_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MP3
l=1u
w=32u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -370 0 1 {name=lMP3_1 sig_type=std_logic lab=DTOP}
C {lab_pin.sym} 580 -400 0 0 {name=lMP3_2 sig_type=std_logic lab=G}
C {lab_pin.sym} 620 -430 0 1 {name=lMP3_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -400 0 1 {name=lMP3_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MAMP
l=8u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=lMAMP_1 sig_type=std_logic lab=G}
C {lab_pin.sym} -20 -200 0 0 {name=lMAMP_2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -170 0 1 {name=lMAMP_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=lMAMP_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MBIAS
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=lMBIAS_1 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 -200 0 0 {name=lMBIAS_2 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 -170 0 1 {name=lMBIAS_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=lMBIAS_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=RBIAS[9:0]
w=2u
l=47.41u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -230 0 1 {name=lRBIAS_top sig_type=std_logic lab=X,rbias[8:0]}
C {lab_pin.sym} 400 -170 0 1 {name=lRBIAS_bottom sig_type=std_logic lab=rbias[8:0],VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -20 0 0 {name=CMILLER
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -50 0 1 {name=lCMILLER_1 sig_type=std_logic lab=A}
C {lab_pin.sym} 200 10 0 1 {name=lCMILLER_2 sig_type=std_logic lab=AZ}
C {sg13g2_pr/cap_cmim.sym} 0 -20 0 0 {name=CAMP
model=cap_cmim
w=24u
l=24u
m=2
spiceprefix=X
}
C {lab_pin.sym} 0 -50 0 1 {name=lCAMP_1 sig_type=std_logic lab=A}
C {lab_pin.sym} 0 10 0 1 {name=lCAMP_2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 -20 0 0 {name=RZERO
w=0.69u
l=150u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -50 0 1 {name=lRZERO_top sig_type=std_logic lab=AZ}
C {lab_pin.sym} 400 10 0 1 {name=lRZERO_bottom sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MREP
l=0.5u
w=0.62u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=lMREP_1 sig_type=std_logic lab=DTOP}
C {lab_pin.sym} 580 -200 0 0 {name=lMREP_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=lMREP_3 sig_type=std_logic lab=TREF}
C {lab_pin.sym} 620 -200 0 1 {name=lMREP_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -20 0 0 {name=MREF
l=3.95u
w=1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -50 0 1 {name=lMREF_1 sig_type=std_logic lab=TREF}
C {lab_pin.sym} 580 -20 0 0 {name=lMREF_2 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 620 10 0 1 {name=lMREF_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -20 0 1 {name=lMREF_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=CHOLD
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 -230 0 1 {name=lCHOLD_1 sig_type=std_logic lab=DTOP}
C {lab_pin.sym} 800 -170 0 1 {name=lCHOLD_2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=MSHIFT
l=4u
w=0.5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -430 0 1 {name=lMSHIFT_1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=lMSHIFT_2 sig_type=std_logic lab=DTOP}
C {lab_pin.sym} 1020 -370 0 1 {name=lMSHIFT_3 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1020 -400 0 1 {name=lMSHIFT_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MSINK
l=3.95u
w=1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -230 0 1 {name=lMSINK_1 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 980 -200 0 0 {name=lMSINK_2 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1020 -170 0 1 {name=lMSINK_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -200 0 1 {name=lMSINK_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MSTART3
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -370 0 1 {name=lMSTART3_1 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1180 -400 0 0 {name=lMSTART3_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -430 0 1 {name=lMSTART3_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -400 0 1 {name=lMSTART3_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MSTART2
l=1u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -230 0 1 {name=lMSTART2_1 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1180 -200 0 0 {name=lMSTART2_2 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 -170 0 1 {name=lMSTART2_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -200 0 1 {name=lMSTART2_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MSTART1
l=20u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -230 0 1 {name=lMSTART1_1 sig_type=std_logic lab=G}
C {lab_pin.sym} 1380 -200 0 0 {name=lMSTART1_2 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1420 -170 0 1 {name=lMSTART1_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -200 0 1 {name=lMSTART1_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=MSTART4
l=1u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -430 0 1 {name=lMSTART4_1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -400 0 0 {name=lMSTART4_2 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1420 -370 0 1 {name=lMSTART4_3 sig_type=std_logic lab=A}
C {lab_pin.sym} 1420 -400 0 1 {name=lMSTART4_4 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -480 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -460 0 0 {name=p2 lab=VSS}
C {opin.sym} -200 -440 0 0 {name=p3 lab=VBIAS}
