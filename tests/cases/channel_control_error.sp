channel bench whose control block fails after writing its data
Vsource source 0 dc 0
Rsource source far 40
Rload far 0 40
.control
set num_threads=1
ac dec 10 1meg 10g
wrdata s21_log.txt v(far)
let s21 = 2*v(far)/v(source)
.endc
.end
