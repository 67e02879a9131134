* tt
.temp 25
.temp -40
.param vdd=1.8
