* leg search tests: a header that sets no supply parameter
.temp 25
