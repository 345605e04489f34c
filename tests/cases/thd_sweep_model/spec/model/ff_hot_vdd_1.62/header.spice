* ff_hot vdd=1.62
.temp 85
.param vdd=1.62
