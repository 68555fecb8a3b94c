* run
.param vdd=1.95
