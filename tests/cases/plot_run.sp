* run at ss, 1.62 V, 0 C, res high, cap high
.option seed=1 gmin=1e-18 abstol=1e-16 reltol=1e-4
.temp 0
.param vdd=1.62
.include cells.spice
