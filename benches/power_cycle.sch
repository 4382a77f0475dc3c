v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power cycle testbench: tone, supply off for 10 us, tone again for seven periods, FFT over the last two} -400 -300 0 0 0.4 0.4 {}
C {tonegen.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 20 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} -80 40 0 0 {name=l3 sig_type=std_logic lab=en}
C {gnd.sym} -80 60 0 0 {name=l4 lab=GND}
C {lab_pin.sym} 80 0 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 20 0 1 {name=l6 sig_type=std_logic lab=outn}
C {vsource.sym} -400 0 0 0 {name=Vvdd value="pwl(0 0 0.2u \{vdd\} 2u \{vdd\} 2.1u 0 12.1u 0 12.3u \{vdd\})"}
C {lab_pin.sym} -400 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {gnd.sym} -400 30 0 0 {name=l8 lab=GND}
C {vsource.sym} -300 100 0 0 {name=Vtick value="pulse(0 1 25n 100p 100p 24.9n 50n)"}
C {lab_pin.sym} -300 70 0 0 {name=l17 sig_type=std_logic lab=tick}
C {gnd.sym} -300 130 0 0 {name=l18 lab=GND}
C {bsource.sym} -300 0 0 0 {name=Bclk VAR=V FUNC="v(vdd)*v(tick)"}
C {lab_pin.sym} -300 -30 0 0 {name=l9 sig_type=std_logic lab=clk}
C {gnd.sym} -300 30 0 0 {name=l10 lab=GND}
C {vsource.sym} -200 0 0 0 {name=Ven value=0}
C {lab_pin.sym} -200 -30 0 0 {name=l11 sig_type=std_logic lab=en}
C {lab_pin.sym} -200 30 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {capa.sym} 200 60 0 0 {name=Cloadp value=1p m=1}
C {lab_pin.sym} 200 30 0 0 {name=l13 sig_type=std_logic lab=outp}
C {gnd.sym} 200 90 0 0 {name=l14 lab=GND}
C {capa.sym} 300 60 0 0 {name=Cloadn value=1p m=1}
C {lab_pin.sym} 300 30 0 0 {name=l15 sig_type=std_logic lab=outn}
C {gnd.sym} 300 90 0 0 {name=l16 lab=GND}
C {code_shown.sym} -400 160 0 0 {name=commands only_toplevel=false value="
.control
set num_threads=1
set filetype=ascii
save v(outp) v(outn) i(vvdd)
tran 0.1n 15.8u 0 0.5n
write power_cycle.raw v(outp) v(outn) i(vvdd)
rusage
.endc
"}
