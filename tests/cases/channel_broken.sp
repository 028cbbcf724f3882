channel bench with an undefined subcircuit
Vsource source 0 dc 0 ac 1
Rsource source near 40
Xchannel near far 0 nosuchchannel
Rload far 0 40
.control
set num_threads=1
ac dec 10 1meg 10g
let s21 = 2*v(far)/v(source)
wrdata s21_log.txt s21
.endc
.end
