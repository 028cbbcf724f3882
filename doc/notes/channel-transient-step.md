# Transient step and the channel

With the trapezoidal method the far-end pulse from a transient agrees with the FFT of S21 to 0.08% of its peak at a 1 ps maximum step, but the largest difference grows to 1.6% at 5 ps and 6.1% at 20 ps. Gear is worse at the same step (3.8% at 5 ps). The ladder's LC cells are about 10 ps long, and integration error builds up along 100 of them.

A deck that carries the channel must limit its maximum step to 5 ps with trap, or 2 ps with gear. The pulse check runs at 1 ps.
