[[spec]]
name   = "reach"
figure = "trim.reach_mv
min    = 25
