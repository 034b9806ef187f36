[[spec]]
name   = "reach"
figure = "trim.reach_mv"
unit   = "mV"
