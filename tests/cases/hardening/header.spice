* no devices, so no models
.temp 25
.param vdd=1.2
