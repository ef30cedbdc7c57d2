* corner header with grouped parameters
.temp 125
.param vdd=0.665 rfac=1.15
.param cfac = {1.15}
