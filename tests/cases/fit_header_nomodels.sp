* tt, the model include lost
.temp 25
.param vdd=0.7
