* ss temp=-40.0
.option seed=1
.temp -40.0
.param vdd=1.71
