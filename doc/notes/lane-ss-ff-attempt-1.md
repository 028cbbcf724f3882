# Lane at ss and ff, attempt 1

Row prbs (PRBS7 written and read without error at every corner) and row prbs_bits were tried at ss and ff with the codes that the block benches give at those corners (ss: pull-up 53, pull-down 55, reference 36, delay 26; ff: 9, 9, 36 and 36).

At ss the write run simulated about 1.8 ns of lane time per minute of one core, but the read run only 0.3 to 0.6 ns per minute, so the 100 ns read would have taken three to five hours of one core. It was stopped at 8.1 ns. The write run went on alongside; its result is in the README. The read runs slowly from its start, before the gate opens, while the strobe receiver, the delay line and the slicers are idle and the pads sit at VDDQ behind the termination legs, so the cause is not the data; it has not been found yet.

At ff the read run stopped at its first time point: ngspice reported "Timestep too small; time = 4.7e-13" with trouble at the receiver reset source (the `rx_rst` bench source behind 50 ohm). The same deck starts cleanly at tt. The cause has not been found; a first guess is the initial operating point at ff and 0 C.

Result: the transistor lane is run at tt alone in CI (each tt run already costs over an hour of one core), and rows prbs and prbs_bits stay pending for ss and ff. Next: cut the slice's device count (the 21 pod_leg instances are half of it), find the ss read slowdown, and run the ss and ff lanes as make targets.
