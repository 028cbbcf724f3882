* stub header for the zq bench tests
.param vdd=1.8
