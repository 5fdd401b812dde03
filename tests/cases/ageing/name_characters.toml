# the second age has a space and a dot in its name

[model]
a = 1.1e21
n = 0.16
e0_v_per_nm = 0.4
ea_ev = 0.5
delta_per_m2 = 0.0
vth_current_na = 100.0
vth_vds = 0.05

[[age]]
name = "5y"
years = 5.0
stress_vdd = 0.77
stress_temp = 125.0

[[age]]
name = "10 y.hot"
years = 10.0
stress_vdd = 0.77
stress_temp = 125.0
