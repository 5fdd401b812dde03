# valid options with abstol tightened to 1e-15 A
reltol = 1e-4
abstol = 1e-15
method = "gear"
maxstep_ps = 1.0
