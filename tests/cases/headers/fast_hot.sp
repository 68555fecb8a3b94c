* run
.temp 70
.param vdd=1.95
.param vin=0.3
