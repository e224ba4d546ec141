# Configuration of a made-up filter for the results table tests
include = "tests/cases/results/limits.toml"

[[cell]]
name   = "int_bal"
layout = "build/layout/int_bal.gds"

[[spec]]
name   = "cm_shift"
figure = "cmstep.shift_na"
max    = 500.0
unit   = "nA"

[[spec]]
name    = "core_im3"
figure  = "core.im3_dbc"
max     = -62.0
unit    = "dBc"
stretch = true
