[[spec]]
name = "zero_current"
min = -0.4
max = 0.8
[[spec]]
name = "other"
max = 1
