# tau_fall_ps is missing
tau_rise_ps = 2.0
ceiling_fc = 10.0
time_scale = 1.0
