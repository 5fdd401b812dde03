# tau_fall_ps is below tau_rise_ps
tau_rise_ps = 2.0
tau_fall_ps = 1.5
ceiling_fc = 10.0
time_scale = 1.0
