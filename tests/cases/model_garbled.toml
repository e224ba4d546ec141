# ------------------------------------------------------------------------------
# model_garbled.toml : parameter file cut off inside a table header
# ------------------------------------------------------------------------------
[integrator.I1]
w0 = 111.98e3
w1 = 503.91
a3 = 0.0

[integrator.I2
w0 = 111.98e3
