# Prediction inputs with errors on every phase
[adder]
allocation = [8, 13, 13, 8]
unit_current_ua = 2.5

[filter]
r1_ohm = 3200.0
r2_ohm = 32000.0
c1s_pf = 10.0
c1d_pf = 2.0
c2s_pf = 0.2
c2d_pf = 0.1
cl_pf = 1.0
c1_extracted_pf = 0.3
c2_extracted_pf = 0.1

[errors]
dcv_percent = [0.2, -0.1, 0.05, 0.0]
spe_percent = [0.1, 0.0, -0.15, 0.05]
mv_percent = [0.5, -0.3, 0.2, -0.4]
