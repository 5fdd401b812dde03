# the model is given but no age

[model]
a = 1.1e21
n = 0.16
e0_v_per_nm = 0.4
ea_ev = 0.5
delta_per_m2 = 0.0
vth_current_na = 100.0
vth_vds = 0.05
