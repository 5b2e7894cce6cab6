* ss
.include models.pm
.temp 110
.param vdd=0.665
.param rfac=1.15
