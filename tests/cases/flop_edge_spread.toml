# Written from python -m cinch_tone.flop_timing --kit sky130 (40 samples, seed 1, tt_mm, 1.62 V, 27 C)
[sky130]
vdd = 1.62
samples = 40
seed = 1
rise_ps = 293.04
fall_ps = 255.98
rise_sigma_ps = 9.165
fall_sigma_ps = 11.900
difference_sigma_ps = 11.882
