channel insertion loss between 40 ohm references
.include channel.sp

* S21 = 2*v(far)/v(source) for equal references
Vsource source 0 dc 0 ac 1
Rsource source near 40
Xchannel near far 0 channel
Rload far 0 40

.control
set num_threads=1
* expanded listing for the element count
listing expand

* loss and plot: 1 MHz to 10 GHz
ac dec 100 1meg 10g
let s21 = 2*v(far)/v(source)
wrdata s21_log.txt s21

* pulse check: 20 MHz grid up to 20.48 GHz; the first point at 1 Hz stands
* for DC (ac cannot start at 0) and shifts the grid by a negligible 1 Hz
ac lin 1025 1 20.48g
let s21 = 2*v(far)/v(source)
wrdata s21_lin.txt s21
.endc
.end
