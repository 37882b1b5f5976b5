* model_header.spice    corner-free header for the model alone
.option reltol=1e-4
.temp 27
.param vdd=1.8
