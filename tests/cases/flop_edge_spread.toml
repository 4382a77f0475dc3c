# Written from python -m cinch_tone.flop_timing --kit sky130 (40 samples, seed 1, tt_mm, 1.62 V, 27 C)
[sky130]
vdd = 1.62
samples = 40
seed = 1
rise_ps = 298.05
fall_ps = 262.47
rise_sigma_ps = 9.206
fall_sigma_ps = 12.179
difference_sigma_ps = 12.199
