# Limits of a made-up filter for the results table tests
kind = "models"
kit = "sky130"

[[spec]]
name   = "cutoff"
figure = "ac.cutoff_khz"
min    = 14.0
max    = 26.0
unit   = "kHz"

[[spec]]
name    = "im3_stretch"
figure  = "im3.im3_dbc"
max     = -46.0
unit    = "dBc"
stretch = true
