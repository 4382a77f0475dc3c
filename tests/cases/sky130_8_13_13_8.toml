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
unit_nf = 1
unit_current_ua = 1.16941
unit_gm_over_i_per_v = 10.25
unit_sigma_pct = 2.233
unit_sigma_limit_pct = 2.511
switch_w_um = 2
switch_l_um = 0.5
dummy_ring = 1

[bias]
device_w_um = 4
device_l_um = 4
current_ua = 4.67762
vgs_v = 0.7358
mirror_ratio = 0.25
reference_units = 4
crossover = "1.87 uA/um"
follower_w_um = 16
follower_l_um = 4
r_bias_ohm = 157294
r_bias_w_um = 2.85
r_bias_segment_l_um = 49.89
r_bias_segments = 27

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
edge_sigma_ps = 3.792
tolerated_edge_sigma_ps = 94.7

[prediction]
low_rc_corner = "ff_cold"
yield_share = 1
yield_interval = [0.9963, 1]
spec_yield_share = 1
spec_yield_interval = [0.9963, 1]
area_um2 = 21792
hd3_p99_dbc = -60.92
hd5_p99_dbc = -71.58
hd7_p99_dbc = -81.21

[prediction.tt]
vdd = 1.8
temp = 27
hd9_dbc = -49.52
thd_db = -49.51
amplitude_vpp = 0.3589
supply_ma = 0.09915
unit_current_ua = 1.1694
bias_current_ua = 4.6776
lowest_node_v = 1.526
switch_margin_v = 0.486
unit_margin_v = 0.654
bias_loop_margin_v = 0.241

[prediction.tt_low]
vdd = 1.62
temp = 27
hd9_dbc = -49.52
thd_db = -49.51
amplitude_vpp = 0.3589
supply_ma = 0.09555
unit_current_ua = 1.1694
bias_current_ua = 4.6776
lowest_node_v = 1.346
switch_margin_v = 0.462
unit_margin_v = 0.498
bias_loop_margin_v = 0.0609

[prediction.ss_hot]
vdd = 1.62
temp = 125
hd9_dbc = -51.52
thd_db = -51.51
amplitude_vpp = 0.2657
supply_ma = 0.08205
unit_current_ua = 0.91939
bias_current_ua = 3.6776
lowest_node_v = 1.379
switch_margin_v = 0.453
unit_margin_v = 0.508
bias_loop_margin_v = 0.152

[prediction.ff_cold]
vdd = 1.98
temp = -40
hd9_dbc = -47.07
thd_db = -47.06
amplitude_vpp = 0.4515
supply_ma = 0.1183
unit_current_ua = 1.4573
bias_current_ua = 5.8293
lowest_node_v = 1.677
switch_margin_v = 0.51
unit_margin_v = 0.808
bias_loop_margin_v = 0.359
