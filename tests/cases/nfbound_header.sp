* header of the linear stand-ins: signoff writes the corner here
.temp 27
.param vdd=1.8
