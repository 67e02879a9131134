* ff temp=125 vdd=1.71
.option seed=1
.temp 125
.param vdd=1.71
