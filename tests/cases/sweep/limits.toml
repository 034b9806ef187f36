kind = "models"
kit  = "sky130"

[[spec]]
name   = "reach"
figure = "trim.reach_mv"
min    = 25

[[spec]]
name    = "margin"
figure  = "trim.reach_mv"
min     = 5
samples = 20

[[spec]]
name    = "residual"
figure  = "calibrate.residual_mv"
max     = 1.5
samples = 20

[[spec]]
name    = "ripple"
figure  = "calibrate.ripple_shift_mv"
max     = 1
samples = 20

[[spec]]
name    = "errors_typical"
figure  = "function.errors"
max     = 0
corners = ["tt"]

[[spec]]
name    = "errors_corners"
figure  = "function.errors"
max     = 0

[[spec]]
name   = "window"
figure = "delay.delay_ns"
min    = 0.5
max    = 4

[[spec]]
name    = "sigma"
figure  = "trim.untrimmed_mv"
max     = 5
samples = 20
stretch = true
