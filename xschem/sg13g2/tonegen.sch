v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tone generator: counter, retiming, drivers, steering adder, filter and bias} -60 -420 0 0 0.4 0.4 {}
C {johnson_counter.sym} 0 0 0 0 {name=xcounter}
C {lab_pin.sym} -80 0 0 0 {name=lxcounter_CLK sig_type=std_logic lab=CLK}
C {lab_pin.sym} -80 20 0 0 {name=lxcounter_RN sig_type=std_logic lab=EN}
C {lab_pin.sym} 80 0 0 1 {name=lxcounter_Q1 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 80 20 0 1 {name=lxcounter_Q2 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 80 40 0 1 {name=lxcounter_Q3 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 80 60 0 1 {name=lxcounter_Q4 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 80 80 0 1 {name=lxcounter_Q5 sig_type=std_logic lab=Q5}
C {lab_pin.sym} 80 100 0 1 {name=lxcounter_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 120 0 1 {name=lxcounter_VSS sig_type=std_logic lab=VSS}
C {retimer.sym} 400 0 0 0 {name=xretimer}
C {lab_pin.sym} 320 0 0 0 {name=lxretimer_CLK sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 20 0 0 {name=lxretimer_RN sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 40 0 0 {name=lxretimer_D1 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 320 60 0 0 {name=lxretimer_D2 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 320 80 0 0 {name=lxretimer_D3 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 320 100 0 0 {name=lxretimer_D4 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 480 0 0 1 {name=lxretimer_P1 sig_type=std_logic lab=P1}
C {lab_pin.sym} 480 20 0 1 {name=lxretimer_P2 sig_type=std_logic lab=P2}
C {lab_pin.sym} 480 40 0 1 {name=lxretimer_P3 sig_type=std_logic lab=P3}
C {lab_pin.sym} 480 60 0 1 {name=lxretimer_P4 sig_type=std_logic lab=P4}
C {lab_pin.sym} 480 80 0 1 {name=lxretimer_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 100 0 1 {name=lxretimer_VSS sig_type=std_logic lab=VSS}
C {switch_driver.sym} 800 -200 0 0 {name=xdriver1}
C {lab_pin.sym} 720 -200 0 0 {name=lxdriver1_IN sig_type=std_logic lab=P1}
C {lab_pin.sym} 880 -200 0 1 {name=lxdriver1_D sig_type=std_logic lab=D1}
C {lab_pin.sym} 880 -180 0 1 {name=lxdriver1_DB sig_type=std_logic lab=D1B}
C {lab_pin.sym} 880 -160 0 1 {name=lxdriver1_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -140 0 1 {name=lxdriver1_VSS sig_type=std_logic lab=VSS}
C {switch_driver.sym} 800 -40 0 0 {name=xdriver2}
C {lab_pin.sym} 720 -40 0 0 {name=lxdriver2_IN sig_type=std_logic lab=P2}
C {lab_pin.sym} 880 -40 0 1 {name=lxdriver2_D sig_type=std_logic lab=D2}
C {lab_pin.sym} 880 -20 0 1 {name=lxdriver2_DB sig_type=std_logic lab=D2B}
C {lab_pin.sym} 880 0 0 1 {name=lxdriver2_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 20 0 1 {name=lxdriver2_VSS sig_type=std_logic lab=VSS}
C {switch_driver.sym} 800 120 0 0 {name=xdriver3}
C {lab_pin.sym} 720 120 0 0 {name=lxdriver3_IN sig_type=std_logic lab=P3}
C {lab_pin.sym} 880 120 0 1 {name=lxdriver3_D sig_type=std_logic lab=D3}
C {lab_pin.sym} 880 140 0 1 {name=lxdriver3_DB sig_type=std_logic lab=D3B}
C {lab_pin.sym} 880 160 0 1 {name=lxdriver3_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 180 0 1 {name=lxdriver3_VSS sig_type=std_logic lab=VSS}
C {switch_driver.sym} 800 280 0 0 {name=xdriver4}
C {lab_pin.sym} 720 280 0 0 {name=lxdriver4_IN sig_type=std_logic lab=P4}
C {lab_pin.sym} 880 280 0 1 {name=lxdriver4_D sig_type=std_logic lab=D4}
C {lab_pin.sym} 880 300 0 1 {name=lxdriver4_DB sig_type=std_logic lab=D4B}
C {lab_pin.sym} 880 320 0 1 {name=lxdriver4_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 340 0 1 {name=lxdriver4_VSS sig_type=std_logic lab=VSS}
C {steering_adder.sym} 1200 0 0 0 {name=xadder}
C {lab_pin.sym} 1120 0 0 0 {name=lxadder_VBIAS sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 1120 20 0 0 {name=lxadder_D1 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1120 40 0 0 {name=lxadder_D2 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1120 60 0 0 {name=lxadder_D3 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1120 80 0 0 {name=lxadder_D4 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1120 100 0 0 {name=lxadder_D1B sig_type=std_logic lab=D1B}
C {lab_pin.sym} 1120 120 0 0 {name=lxadder_D2B sig_type=std_logic lab=D2B}
C {lab_pin.sym} 1120 140 0 0 {name=lxadder_D3B sig_type=std_logic lab=D3B}
C {lab_pin.sym} 1120 160 0 0 {name=lxadder_D4B sig_type=std_logic lab=D4B}
C {lab_pin.sym} 1280 0 0 1 {name=lxadder_OP sig_type=std_logic lab=OP}
C {lab_pin.sym} 1280 20 0 1 {name=lxadder_ON sig_type=std_logic lab=ON}
C {lab_pin.sym} 1280 40 0 1 {name=lxadder_VSS sig_type=std_logic lab=VSS}
C {output_filter.sym} 1600 0 0 0 {name=xfilter}
C {lab_pin.sym} 1520 0 0 0 {name=lxfilter_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 20 0 0 {name=lxfilter_OP sig_type=std_logic lab=OP}
C {lab_pin.sym} 1520 40 0 0 {name=lxfilter_ON sig_type=std_logic lab=ON}
C {lab_pin.sym} 1520 60 0 0 {name=lxfilter_VSS sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 0 0 1 {name=lxfilter_OUTP sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1680 20 0 1 {name=lxfilter_OUTN sig_type=std_logic lab=OUTN}
C {bias.sym} 1200 400 0 0 {name=xbias}
C {lab_pin.sym} 1200 340 0 0 {name=lxbias_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 460 0 0 {name=lxbias_VSS sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 400 0 1 {name=lxbias_VBIAS sig_type=std_logic lab=VBIAS}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=CLK}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=EN}
C {opin.sym} -200 -220 0 0 {name=p5 lab=OUTP}
C {opin.sym} -200 -200 0 0 {name=p6 lab=OUTN}
