* tt
.include models.pm
.temp 25
.param rfac=1.0
