v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: VGS of MBIAS across RBIAS, mirrored into a reference held at the switch tails' voltage} -60 -560 0 0 0.4 0.4 {}
T {Drawn by cinch_tone.cells.bias_cell.schematic_text from its device table; sizes by cinch-tone write} -60 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP0
L=1
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -370 0 1 {name=lMP0_1 sig_type=std_logic lab=G}
C {lab_pin.sym} -20 -400 0 0 {name=lMP0_2 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 -430 0 1 {name=lMP0_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=lMP0_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MP1
L=1
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -370 0 1 {name=lMP1_1 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 -400 0 0 {name=lMP1_2 sig_type=std_logic lab=G}
C {lab_pin.sym} 220 -430 0 1 {name=lMP1_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -400 0 1 {name=lMP1_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP2
L=1
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -370 0 1 {name=lMP2_1 sig_type=std_logic lab=X}
C {lab_pin.sym} 380 -400 0 0 {name=lMP2_2 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 -430 0 1 {name=lMP2_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -400 0 1 {name=lMP2_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP3
L=1
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -370 0 1 {name=lMP3_1 sig_type=std_logic lab=DTOP}
C {lab_pin.sym} 580 -400 0 0 {name=lMP3_2 sig_type=std_logic lab=G}
C {lab_pin.sym} 620 -430 0 1 {name=lMP3_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -400 0 1 {name=lMP3_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MAMP
L=8
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=lMAMP_1 sig_type=std_logic lab=G}
C {lab_pin.sym} -20 -200 0 0 {name=lMAMP_2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -170 0 1 {name=lMAMP_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=lMAMP_4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MBIAS
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=lMBIAS_1 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 -200 0 0 {name=lMBIAS_2 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 -170 0 1 {name=lMBIAS_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=lMBIAS_4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=RBIAS[15:0]
W=2.85
L=49.2
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 400 -230 0 1 {name=lRBIAS_top sig_type=std_logic lab=X,rbias[14:0]}
C {lab_pin.sym} 400 -170 0 1 {name=lRBIAS_bottom sig_type=std_logic lab=rbias[14:0],VSS}
C {lab_pin.sym} 380 -200 0 0 {name=lRBIAS_bulk sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -20 0 0 {name=CMILLER
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X
}
C {lab_pin.sym} 200 -50 0 1 {name=lCMILLER_1 sig_type=std_logic lab=A}
C {lab_pin.sym} 200 10 0 1 {name=lCMILLER_2 sig_type=std_logic lab=AZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -20 0 0 {name=CAMP
model=cap_mim_m3_1
W=27.2
L=27.2
MF=2
spiceprefix=X
}
C {lab_pin.sym} 0 -50 0 1 {name=lCAMP_1 sig_type=std_logic lab=A}
C {lab_pin.sym} 0 10 0 1 {name=lCAMP_2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -20 0 0 {name=RZERO
W=0.69
L=76
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 400 -50 0 1 {name=lRZERO_top sig_type=std_logic lab=AZ}
C {lab_pin.sym} 400 10 0 1 {name=lRZERO_bottom sig_type=std_logic lab=X}
C {lab_pin.sym} 380 -20 0 0 {name=lRZERO_bulk sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MREP
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=lMREP_1 sig_type=std_logic lab=DTOP}
C {lab_pin.sym} 580 -200 0 0 {name=lMREP_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=lMREP_3 sig_type=std_logic lab=TREF}
C {lab_pin.sym} 620 -200 0 1 {name=lMREP_4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -20 0 0 {name=MREF
L=4.8
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -50 0 1 {name=lMREF_1 sig_type=std_logic lab=TREF}
C {lab_pin.sym} 580 -20 0 0 {name=lMREF_2 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 620 10 0 1 {name=lMREF_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -20 0 1 {name=lMREF_4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -200 0 0 {name=CHOLD
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {lab_pin.sym} 800 -230 0 1 {name=lCHOLD_1 sig_type=std_logic lab=DTOP}
C {lab_pin.sym} 800 -170 0 1 {name=lCHOLD_2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MSHIFT
L=0.15
W=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -430 0 1 {name=lMSHIFT_1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=lMSHIFT_2 sig_type=std_logic lab=DTOP}
C {lab_pin.sym} 1020 -370 0 1 {name=lMSHIFT_3 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1020 -400 0 1 {name=lMSHIFT_4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MSINK
L=4.8
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -230 0 1 {name=lMSINK_1 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 980 -200 0 0 {name=lMSINK_2 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1020 -170 0 1 {name=lMSINK_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -200 0 1 {name=lMSINK_4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MSTART3
L=20
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -370 0 1 {name=lMSTART3_1 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1180 -400 0 0 {name=lMSTART3_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -430 0 1 {name=lMSTART3_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -400 0 1 {name=lMSTART3_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MSTART2
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -230 0 1 {name=lMSTART2_1 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1180 -200 0 0 {name=lMSTART2_2 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 -170 0 1 {name=lMSTART2_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -200 0 1 {name=lMSTART2_4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MSTART1
L=20
W=0.48
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -230 0 1 {name=lMSTART1_1 sig_type=std_logic lab=G}
C {lab_pin.sym} 1380 -200 0 0 {name=lMSTART1_2 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1420 -170 0 1 {name=lMSTART1_3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -200 0 1 {name=lMSTART1_4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=MSTART4
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -430 0 1 {name=lMSTART4_1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -400 0 0 {name=lMSTART4_2 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1420 -370 0 1 {name=lMSTART4_3 sig_type=std_logic lab=A}
C {lab_pin.sym} 1420 -400 0 1 {name=lMSTART4_4 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -480 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -460 0 0 {name=p2 lab=VSS}
C {opin.sym} -200 -440 0 0 {name=p3 lab=VBIAS}
