# ------------------------------------------------------------------------------
# model_typ.toml : model parameters of lpf4 at typical
# ------------------------------------------------------------------------------
# w0 and w1 are typed in from the core bench at tt (extracted int_bal), and the
# ratios are the built ones of coef1 to coef4. The cubics, offsets and noise
# densities are the budget shares, not fitted: -62 dBc per int_bal and -66 dBc
# per mirror pass at 1 uA per tone, and the offset and noise budget of each node.

# ------------------------------------------------------------------------------
# Integrators (w0, w1 in rad/s, a3 in 1/A^2 on the output)
# ------------------------------------------------------------------------------
[integrator.I1]
w0 = 111.98e3
w1 = 503.91
a3 = -1.059e9

[integrator.I2]
w0 = 111.98e3
w1 = 503.91
a3 = -1.059e9

[integrator.I3]
w0 = 111.98e3
w1 = 503.91
a3 = -1.059e9

[integrator.I4]
w0 = 111.98e3
w1 = 503.91
a3 = -1.059e9

# ------------------------------------------------------------------------------
# Copies (ratio, gain error, a3 in 1/A^2 on the copy's input)
# ------------------------------------------------------------------------------
# in_stage, IIN into I1
[copy.input]
ratio      = 1.0
gain_error = 1.0
a3         = -6.682e8

# coef1 feedback, 24/13
[copy.d1]
ratio      = 1.8461538461538463
gain_error = 1.0
a3         = -6.682e8

# coef1 forward, x1 into I2
[copy.forward1]
ratio      = 1.0
gain_error = 1.0
a3         = -6.682e8

# coef2 feedback, 1/1
[copy.d2]
ratio      = 1.0
gain_error = 1.0
a3         = -6.682e8

# coef2 forward, x2 into I3
[copy.b]
ratio      = 1.0
gain_error = 1.0
a3         = -6.682e8

# coef3 feedback, 13/17
[copy.d3]
ratio      = 0.7647058823529411
gain_error = 1.0
a3         = -6.682e8

# coef3 forward, x3 into I4
[copy.forward3]
ratio      = 1.0
gain_error = 1.0
a3         = -6.682e8

# coef4 feedback, 1/1
[copy.d4]
ratio      = 1.0
gain_error = 1.0
a3         = -6.682e8

# coef4 output, x4 to IOUT
[copy.g]
ratio      = 1.0
gain_error = 1.0
a3         = -6.682e8

# ------------------------------------------------------------------------------
# Source nodes (offset sigma in nA, noise density in A^2/Hz)
# ------------------------------------------------------------------------------
[node.I1]
offset_sigma  = 14.0
noise_density = 1.005e-22

[node.I2]
offset_sigma  = 9.91
noise_density = 4.92e-24

[node.I3]
offset_sigma  = 14.0
noise_density = 1.675e-23

[node.I4]
offset_sigma  = 9.94
noise_density = 2.86e-23

[node.IOUT]
offset_sigma  = 7.0
noise_density = 2.46e-23
