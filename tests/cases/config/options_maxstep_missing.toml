# maxstep_ps is missing
reltol = 1e-4
abstol = 1e-12
method = "gear"
