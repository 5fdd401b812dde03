# tau_rise_ps is negative
tau_rise_ps = -2.0
tau_fall_ps = 20.0
ceiling_fc = 10.0
time_scale = 1.0
