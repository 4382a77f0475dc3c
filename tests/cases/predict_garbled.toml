# Prediction inputs cut short in the filter table
[adder]
allocation = [8, 13, 13, 8]
unit_current_ua = 2.5

[filter
r1_ohm = 3200.0
r2_ohm = 32
