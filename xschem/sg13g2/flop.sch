v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Flip-flop: master-slave, asynchronous reset RN active low, Q rises on CLK} -60 -260 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 20 0 0 {name=p2 lab=D}
C {ipin.sym} -200 40 0 0 {name=p3 lab=RN}
C {opin.sym} -200 60 0 0 {name=p4 lab=Q}
C {iopin.sym} -200 80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCKN1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=lMCKN1_1 sig_type=std_logic lab=CKB}
C {lab_pin.sym} -20 0 0 0 {name=lMCKN1_2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=lMCKN1_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=lMCKN1_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MCKP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=lMCKP1_1 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 180 0 0 0 {name=lMCKP1_2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 -30 0 1 {name=lMCKP1_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=lMCKP1_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MCKN2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=lMCKN2_1 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 380 0 0 0 {name=lMCKN2_2 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 420 30 0 1 {name=lMCKN2_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=lMCKN2_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MCKP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 1 {name=lMCKP2_1 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 580 0 0 0 {name=lMCKP2_2 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 620 -30 0 1 {name=lMCKP2_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=lMCKP2_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MTIN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=lMTIN_1 sig_type=std_logic lab=A}
C {lab_pin.sym} 780 0 0 0 {name=lMTIN_2 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 820 30 0 1 {name=lMTIN_3 sig_type=std_logic lab=D}
C {lab_pin.sym} 820 0 0 1 {name=lMTIN_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MTIP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 1 {name=lMTIP_1 sig_type=std_logic lab=A}
C {lab_pin.sym} 980 0 0 0 {name=lMTIP_2 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 1020 -30 0 1 {name=lMTIP_3 sig_type=std_logic lab=D}
C {lab_pin.sym} 1020 0 0 1 {name=lMTIP_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MMNA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 1 {name=lMMNA_1 sig_type=std_logic lab=B}
C {lab_pin.sym} -20 160 0 0 {name=lMMNA_2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 190 0 1 {name=lMMNA_3 sig_type=std_logic lab=NM}
C {lab_pin.sym} 20 160 0 1 {name=lMMNA_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MMNR
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 130 0 1 {name=lMMNR_1 sig_type=std_logic lab=NM}
C {lab_pin.sym} 180 160 0 0 {name=lMMNR_2 sig_type=std_logic lab=RN}
C {lab_pin.sym} 220 190 0 1 {name=lMMNR_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 160 0 1 {name=lMMNR_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 160 0 0 {name=MMPA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 190 0 1 {name=lMMPA_1 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 160 0 0 {name=lMMPA_2 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 130 0 1 {name=lMMPA_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 160 0 1 {name=lMMPA_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=MMPR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 190 0 1 {name=lMMPR_1 sig_type=std_logic lab=B}
C {lab_pin.sym} 580 160 0 0 {name=lMMPR_2 sig_type=std_logic lab=RN}
C {lab_pin.sym} 620 130 0 1 {name=lMMPR_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 160 0 1 {name=lMMPR_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MMFN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 130 0 1 {name=lMMFN_1 sig_type=std_logic lab=AF}
C {lab_pin.sym} 780 160 0 0 {name=lMMFN_2 sig_type=std_logic lab=B}
C {lab_pin.sym} 820 190 0 1 {name=lMMFN_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 160 0 1 {name=lMMFN_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=MMFP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 190 0 1 {name=lMMFP_1 sig_type=std_logic lab=AF}
C {lab_pin.sym} 980 160 0 0 {name=lMMFP_2 sig_type=std_logic lab=B}
C {lab_pin.sym} 1020 130 0 1 {name=lMMFP_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 160 0 1 {name=lMMFP_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MTMN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 1 {name=lMTMN_1 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 320 0 0 {name=lMTMN_2 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 20 350 0 1 {name=lMTMN_3 sig_type=std_logic lab=AF}
C {lab_pin.sym} 20 320 0 1 {name=lMTMN_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MTMP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 350 0 1 {name=lMTMP_1 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 320 0 0 {name=lMTMP_2 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 220 290 0 1 {name=lMTMP_3 sig_type=std_logic lab=AF}
C {lab_pin.sym} 220 320 0 1 {name=lMTMP_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MTSN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 290 0 1 {name=lMTSN_1 sig_type=std_logic lab=C}
C {lab_pin.sym} 380 320 0 0 {name=lMTSN_2 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 420 350 0 1 {name=lMTSN_3 sig_type=std_logic lab=B}
C {lab_pin.sym} 420 320 0 1 {name=lMTSN_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 320 0 0 {name=MTSP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 350 0 1 {name=lMTSP_1 sig_type=std_logic lab=C}
C {lab_pin.sym} 580 320 0 0 {name=lMTSP_2 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 620 290 0 1 {name=lMTSP_3 sig_type=std_logic lab=B}
C {lab_pin.sym} 620 320 0 1 {name=lMTSP_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MSIN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 290 0 1 {name=lMSIN_1 sig_type=std_logic lab=E}
C {lab_pin.sym} 780 320 0 0 {name=lMSIN_2 sig_type=std_logic lab=C}
C {lab_pin.sym} 820 350 0 1 {name=lMSIN_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 320 0 1 {name=lMSIN_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 320 0 0 {name=MSIP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 350 0 1 {name=lMSIP_1 sig_type=std_logic lab=E}
C {lab_pin.sym} 980 320 0 0 {name=lMSIP_2 sig_type=std_logic lab=C}
C {lab_pin.sym} 1020 290 0 1 {name=lMSIP_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 320 0 1 {name=lMSIP_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MSNA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 450 0 1 {name=lMSNA_1 sig_type=std_logic lab=CF}
C {lab_pin.sym} -20 480 0 0 {name=lMSNA_2 sig_type=std_logic lab=E}
C {lab_pin.sym} 20 510 0 1 {name=lMSNA_3 sig_type=std_logic lab=NS}
C {lab_pin.sym} 20 480 0 1 {name=lMSNA_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=MSNR
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 450 0 1 {name=lMSNR_1 sig_type=std_logic lab=NS}
C {lab_pin.sym} 180 480 0 0 {name=lMSNR_2 sig_type=std_logic lab=RN}
C {lab_pin.sym} 220 510 0 1 {name=lMSNR_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 480 0 1 {name=lMSNR_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=MSPA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 510 0 1 {name=lMSPA_1 sig_type=std_logic lab=CF}
C {lab_pin.sym} 380 480 0 0 {name=lMSPA_2 sig_type=std_logic lab=E}
C {lab_pin.sym} 420 450 0 1 {name=lMSPA_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 480 0 1 {name=lMSPA_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=MSPR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 510 0 1 {name=lMSPR_1 sig_type=std_logic lab=CF}
C {lab_pin.sym} 580 480 0 0 {name=lMSPR_2 sig_type=std_logic lab=RN}
C {lab_pin.sym} 620 450 0 1 {name=lMSPR_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 480 0 1 {name=lMSPR_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=MTFN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 450 0 1 {name=lMTFN_1 sig_type=std_logic lab=C}
C {lab_pin.sym} 780 480 0 0 {name=lMTFN_2 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 820 510 0 1 {name=lMTFN_3 sig_type=std_logic lab=CF}
C {lab_pin.sym} 820 480 0 1 {name=lMTFN_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 480 0 0 {name=MTFP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 510 0 1 {name=lMTFP_1 sig_type=std_logic lab=C}
C {lab_pin.sym} 980 480 0 0 {name=lMTFP_2 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 1020 450 0 1 {name=lMTFP_3 sig_type=std_logic lab=CF}
C {lab_pin.sym} 1020 480 0 1 {name=lMTFP_4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MQN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 610 0 1 {name=lMQN_1 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 640 0 0 {name=lMQN_2 sig_type=std_logic lab=C}
C {lab_pin.sym} 20 670 0 1 {name=lMQN_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=lMQN_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 640 0 0 {name=MQP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 670 0 1 {name=lMQP_1 sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 640 0 0 {name=lMQP_2 sig_type=std_logic lab=C}
C {lab_pin.sym} 220 610 0 1 {name=lMQP_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 640 0 1 {name=lMQP_4 sig_type=std_logic lab=VDD}
