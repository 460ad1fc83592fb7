* tt
.option seed=1 reltol=1e-4 klu gminfactor=100
.temp 27
.param vdd=1.8
