RC discharge for the wrdata reader test
* C starts at 1 V and discharges through 1 k: v(b) = exp(-t / 1 ns)
R1 b a 1k
V1 a 0 0
C1 b 0 1p IC=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 10p 3n uic
wrdata measure_wrdata_rc.txt v(b) v(a) i(v1)
.endc
.end
