# the first age name has 16 characters, which is the limit, and the second has 17

[model]
a = 1.1e21
n = 0.16
e0_v_per_nm = 0.4
ea_ev = 0.5
delta_per_m2 = 0.0
vth_current_na = 100.0
vth_vds = 0.05

[[age]]
name = "5y_125c_0v77_hot"
years = 5.0
stress_vdd = 0.77
stress_temp = 125.0

[[age]]
name = "10y_125c_0v77_hot"
years = 10.0
stress_vdd = 0.77
stress_temp = 125.0
