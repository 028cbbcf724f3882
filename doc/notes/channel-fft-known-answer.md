# Known answer for the FFT pulse

The first known-answer test of the FFT pulse used a pure 1 ns delay (S21 = exp(−j2πfτ)) and expected half the source trapezoid, 1 ns late, to within 1% of the pulse. It missed by 3.7%, because a trapezoid with 30 ps edges still has energy above the 20.48 GHz top of the grid, so the truncated spectrum rings at each corner. The code was right; the test asked for a band limit that the signal does not have.

The main test now multiplies the delay by a Gaussian low-pass (5 GHz), whose time response we compute independently by convolving the trapezoid with a Gaussian. The FFT matches it to 2.5e-5 V. The pure-delay test stays, with a 4% bound on the ringing and tight bounds on the flat top and the baseline.

The first uniform-grid check also rejected the bench's own grid, because it took the step from the first two points and the first point is at 1 Hz instead of 0 Hz. It now uses the mean step over the sweep.
