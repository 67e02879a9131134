* tt
.option seed=1
.param vdd=1.8
