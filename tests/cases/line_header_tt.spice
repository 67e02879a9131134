* tt
.option seed=1
.temp 25
.param vdd=1.8
