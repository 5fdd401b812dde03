# the tau_fall_ps line has a second equals sign
tau_rise_ps = 2.0
tau_fall_ps = = 20.0
ceiling_fc = 10.0
time_scale = 1.0
