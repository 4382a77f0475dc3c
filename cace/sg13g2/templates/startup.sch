v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE form of benches/startup.sch, written by cinch_tone.characterise.cace_sheet: Start-up testbench: supply ramp with EN low, EN rises at 1 us, twelve periods after it} -400 -300 0 0 0.4 0.4 {}
C {tonegen.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 20 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} -80 40 0 0 {name=l3 sig_type=std_logic lab=en}
C {gnd.sym} -80 60 0 0 {name=l4 lab=GND}
C {lab_pin.sym} 80 0 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 80 20 0 1 {name=l6 sig_type=std_logic lab=outn}
C {vsource.sym} -400 0 0 0 {name=Vvdd value="pwl(0 0 0.2u \{vdd\})"}
C {lab_pin.sym} -400 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {gnd.sym} -400 30 0 0 {name=l8 lab=GND}
C {vsource.sym} -300 0 0 0 {name=Vclk value="pulse(0 \{vdd\} 25n 100p 100p 24.9n 50n)"}
C {lab_pin.sym} -300 -30 0 0 {name=l9 sig_type=std_logic lab=clk}
C {gnd.sym} -300 30 0 0 {name=l10 lab=GND}
C {vsource.sym} -200 0 0 0 {name=Ven value="pwl(0 0 1u 0 1.0001u \{vdd\})"}
C {lab_pin.sym} -200 -30 0 0 {name=l11 sig_type=std_logic lab=en}
C {gnd.sym} -200 30 0 0 {name=l12 lab=GND}
C {capa.sym} 200 60 0 0 {name=Cloadp value=1p m=1}
C {lab_pin.sym} 200 30 0 0 {name=l13 sig_type=std_logic lab=outp}
C {gnd.sym} 200 90 0 0 {name=l14 lab=GND}
C {capa.sym} 300 60 0 0 {name=Cloadn value=1p m=1}
C {lab_pin.sym} 300 30 0 0 {name=l15 sig_type=std_logic lab=outn}
C {gnd.sym} 300 90 0 0 {name=l16 lab=GND}
C {code_shown.sym} -400 160 0 0 {name=commands only_toplevel=false value="
.include CACE\{root\}/build/cace/sg13g2/corners/CACE\{corner\}.spice
.include CACE\{DUT_path\}
.control
set num_threads=1
set filetype=ascii
save v(outp) v(outn) v(en)
tran 0.1n 7.01u 0 0.5n
write startup.raw v(outp) v(outn) v(en)
shell python3 CACE\{root\}/benches/fft.py startup --raw startup.raw --data startup_CACE\{N\}.data --columns startup_periods settling_db
rusage
.endc
"}
