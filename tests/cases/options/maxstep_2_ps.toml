# ngspice transient options for the Qcrit search, with a coarse max step

# relative tolerance, unitless
reltol = 1e-4
# absolute current tolerance, A
abstol = 1e-12
# integration method, "trap" or "gear"
method = "gear"
# largest time step, ps
maxstep_ps = 2.0
