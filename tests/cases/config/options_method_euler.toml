# method is "euler", which ngspice does not offer
reltol = 1e-4
abstol = 1e-12
method = "euler"
maxstep_ps = 1.0
