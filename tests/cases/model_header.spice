.include models/7nm_SS.pm
.temp 125
.param vdd=0.665
.param rfac=1.15
.param cfac=1.15
