* leg search tests: supply parameter only, no device models
.param vdd=1.8
