# itl4 is not an option key
reltol = 1e-4
abstol = 1e-12
method = "gear"
maxstep_ps = 1.0
itl4 = 100
