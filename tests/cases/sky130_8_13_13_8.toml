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
unit_l_um = 3.6
unit_current_ua = 1.17099
unit_gm_over_i_per_v = 10.24
unit_sigma_pct = 2.231
unit_sigma_limit_pct = 2.415
group_mv_pct = [-2.376, -2.361, -2.361, -2.376]
switch_w_um = [1.23, 2, 2, 1.23]
switch_l_um = 0.5
dummy_ring = 1

[bias]
device_w_um = 8
device_l_um = 4
current_ua = 7.02596
vgs_v = 0.7033
mirror_ratio = 0.166667
reference_units = 6
crossover = "above 1.25 uA/um"
r_bias_ohm = 100106
r_bias_w_um = 2.85
r_bias_segment_l_um = 47.57
r_bias_segments = 18
amplifier_w_um = 3
amplifier_l_um = 8
mirror_w_um = 32
mirror_l_um = 1
shifter_w_um = 20
shifter_fingers = 4
sink_units = 1
miller_side_um = 25
zero_w_um = 0.69
zero_l_um = 76
hold_side_um = 20
start_pull_w_um = 0.5
start_pull_l_um = 20
start_sense_w_um = 8
start_sense_l_um = 1
start_load_w_um = 0.5
start_load_l_um = 20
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
c1d_side_um = 27.45
c1d_count = 4
load_sigma_pct = 0.2703

[flop]
nmos_w_um = 0.42
nmos_l_um = 0.15
pmos_w_um = 0.84
pmos_l_um = 0.15
edge_sigma_ps = 12.05
edge_estimate_ps = 3.792
tolerated_edge_sigma_ps = 94.71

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
area_um2 = 21330
hd3_p99_dbc = -60.75
hd5_p99_dbc = -71.38
hd7_p99_dbc = -80.86

[prediction.tt]
vdd = 1.8
temp = 27
hd3_dbc = -76.21
hd9_dbc = -49.52
thd_db = -49.51
amplitude_vpp = 0.3509
supply_ma = 0.1136
unit_current_ua = 1.171
group_mv_pct = [-2.376, -2.361, -2.361, -2.376]
bias_current_ua = 7.026
lowest_node_v = 1.526
switch_margin_v = 0.486
unit_margin_v = 0.654
bias_loop_margin_v = 0.314

[prediction.tt_low]
vdd = 1.62
temp = 27
hd3_dbc = -76.17
hd9_dbc = -49.52
thd_db = -49.51
amplitude_vpp = 0.3489
supply_ma = 0.1095
unit_current_ua = 1.171
group_mv_pct = [-2.931, -2.914, -2.914, -2.931]
bias_current_ua = 7.026
lowest_node_v = 1.346
switch_margin_v = 0.461
unit_margin_v = 0.498
bias_loop_margin_v = 0.134

[prediction.ss_hot]
vdd = 1.62
temp = 125
hd3_dbc = -77.37
hd9_dbc = -51.52
thd_db = -51.51
amplitude_vpp = 0.2585
supply_ma = 0.09297
unit_current_ua = 0.91584
group_mv_pct = [-2.368, -2.333, -2.333, -2.368]
bias_current_ua = 5.4951
lowest_node_v = 1.38
switch_margin_v = 0.454
unit_margin_v = 0.509
bias_loop_margin_v = 0.255

[prediction.ff_cold]
vdd = 1.98
temp = -40
hd3_dbc = -74.7
hd9_dbc = -47.07
thd_db = -47.06
amplitude_vpp = 0.4435
supply_ma = 0.137
unit_current_ua = 1.4633
group_mv_pct = [-2.191, -2.191, -2.191, -2.191]
bias_current_ua = 8.78
lowest_node_v = 1.676
switch_margin_v = 0.509
unit_margin_v = 0.807
bias_loop_margin_v = 0.428
