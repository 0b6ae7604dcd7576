* stand-in header for the model bench tests
.param vdd=1.2
.temp 27
