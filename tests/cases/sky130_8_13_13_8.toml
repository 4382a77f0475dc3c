# Written by cinch-tone size --kit sky130 --allocation 8/13/13/8
kit = "sky130"

[run]
command = "cinch-tone size --kit sky130 --allocation 8/13/13/8"
corners = "cinch-tone corners --kit sky130"
samples = 1000
seed = 1
hd9_target_dbc = -47
area_target_mm2 = 0.025

[adder]
allocation = [8, 13, 13, 8]
unit_w_um = 1
unit_l_um = 3.75
unit_current_ua = 1.19636
unit_gm_over_i_per_v = 9.932
unit_sigma_pct = 2.133
unit_sigma_limit_pct = 2.453
group_mv_pct = [-2.411, -2.397, -2.397, -2.411]
switch_w_um = [1.23, 2, 2, 1.23]
switch_l_um = 0.5
dummy_ring = 1

[bias]
device_w_um = 8
device_l_um = 4
current_ua = 7.17817
vgs_v = 0.7052
mirror_ratio = 0.166667
reference_units = 6
crossover = "above 1.25 uA/um"
r_bias_ohm = 98243.3
r_bias_w_um = 2.85
r_bias_segment_l_um = 49.48
r_bias_segments = 17
amplifier_w_um = 3
amplifier_l_um = 8
mirror_w_um = 32
mirror_l_um = 1
shifter_w_um = 20
shifter_fingers = 4
sink_units = 1
miller_side_um = 30
zero_w_um = 0.69
zero_l_um = 76
amplifier_cap_side_um = 27.2
amplifier_cap_squares = 2
hold_side_um = 20
start_pull_w_um = 0.48
start_pull_l_um = 20
start_sense_w_um = 8
start_sense_l_um = 1
start_load_w_um = 0.5
start_load_l_um = 20
start_lift_w_um = 4
start_lift_l_um = 1
shifter_l_um = 0.15
replica_w_um = 0.92
replica_l_um = 0.5

[filter]
r1_ohm = 6591.98
r2_ohm = 52710.2
c1s_pf = 0
c1d_pf = 6.09392
c2s_pf = 0
c2d_pf = 0
cl_pf = 1
c1_extracted_pf = 0.25
c2_extracted_pf = 0.1
r1_w_um = 2.85
r1_l_um = 55.36
r1_segment_l_um = 27.68
r1_segments = 2
r2_w_um = 2.85
r2_l_um = 450.2
r2_segment_l_um = 45.02
r2_segments = 10
r1_body_ff = 8.9873
r2_body_ff = 14.224
c1d_side_um = 27.45
c1d_count = 4
load_sigma_pct = 0.2703

[flop]
nmos_w_um = 0.42
nmos_l_um = 0.15
pmos_w_um = 0.84
pmos_l_um = 0.15
edge_sigma_ps = 13.71
edge_estimate_ps = 3.87
tolerated_edge_sigma_ps = 95.8

[driver]
inverter_nmos_w_um = 0.84
inverter_pmos_w_um = 0.84
pass_nmos_w_um = 0.42
pass_pmos_w_um = 0.84
output_nmos_w_um = 0.42
output_pmos_w_um = 1.68
l_um = 0.15

[counter]
stack_nmos_w_um = 0.84
stack_pmos_w_um = 1.68

[prediction]
low_rc_corner = "ff_cold"
yield_share = 1
yield_interval = [0.9963, 1]
spec_yield_share = 1
spec_yield_interval = [0.9963, 1]
area_um2 = 23753
hd3_p99_dbc = -61.21
hd5_p99_dbc = -71.96
hd7_p99_dbc = -81.34

[prediction.tt]
vdd = 1.8
temp = 27
hd3_dbc = -76.39
hd5_dbc = -300
hd7_dbc = -97.37
hd9_dbc = -49.77
thd_db = -49.76
amplitude_vpp = 0.3509
supply_ma = 0.1152
unit_current_ua = 1.1964
group_mv_pct = [-2.411, -2.397, -2.397, -2.411]
bias_current_ua = 7.1782
lowest_node_v = 1.521
switch_margin_v = 0.48
unit_margin_v = 0.646
bias_loop_margin_v = 0.307
reference_margin_v = 0.236

[prediction.tt_low]
vdd = 1.62
temp = 27
hd3_dbc = -76.36
hd5_dbc = -300
hd7_dbc = -97.33
hd9_dbc = -49.77
thd_db = -49.76
amplitude_vpp = 0.3489
supply_ma = 0.1111
unit_current_ua = 1.1964
group_mv_pct = [-2.983, -2.967, -2.967, -2.983]
bias_current_ua = 7.1782
lowest_node_v = 1.341
switch_margin_v = 0.456
unit_margin_v = 0.49
bias_loop_margin_v = 0.127
reference_margin_v = 0.211

[prediction.ss_hot]
vdd = 1.62
temp = 125
hd3_dbc = -77.62
hd5_dbc = -300
hd7_dbc = -99
hd9_dbc = -51.81
thd_db = -51.8
amplitude_vpp = 0.2564
supply_ma = 0.09427
unit_current_ua = 0.93613
group_mv_pct = [-2.426, -2.394, -2.394, -2.426]
bias_current_ua = 5.6168
lowest_node_v = 1.376
switch_margin_v = 0.449
unit_margin_v = 0.501
bias_loop_margin_v = 0.247
reference_margin_v = 0.249

[prediction.ff_cold]
vdd = 1.98
temp = -40
hd3_dbc = -74.87
hd5_dbc = -300
hd7_dbc = -95.26
hd9_dbc = -47.28
thd_db = -47.28
amplitude_vpp = 0.4465
supply_ma = 0.139
unit_current_ua = 1.4946
group_mv_pct = [-2.218, -2.219, -2.219, -2.218]
bias_current_ua = 8.9673
lowest_node_v = 1.67
switch_margin_v = 0.503
unit_margin_v = 0.8
bias_loop_margin_v = 0.423
reference_margin_v = 0.147

[prediction.tt.schematic]
hd3_dbc = -75.98
hd5_dbc = -300
hd7_dbc = -96.82
hd9_dbc = -49.22
thd_db = -49.21
amplitude_vpp = 0.3669

[prediction.tt_low.schematic]
hd3_dbc = -75.94
hd5_dbc = -300
hd7_dbc = -96.79
hd9_dbc = -49.22
thd_db = -49.21
amplitude_vpp = 0.3648

[prediction.ss_hot.schematic]
hd3_dbc = -77.25
hd5_dbc = -300
hd7_dbc = -98.54
hd9_dbc = -51.34
thd_db = -51.33
amplitude_vpp = 0.2703

[prediction.ff_cold.schematic]
hd3_dbc = -74.42
hd5_dbc = -300
hd7_dbc = -94.64
hd9_dbc = -46.64
thd_db = -46.63
amplitude_vpp = 0.463
