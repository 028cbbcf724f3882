# Channel step size

The channel's transient error at a coarse step comes from the trapezoidal rule itself, not from the ladder's cell length. Trapezoidal integration at a fixed step h gives the response of the continuous circuit at the warped frequency tan(πfh)/(πh), so over the channel's 1.09 ns of delay the phase error at frequency f is about 2πf·1.09 ns·(πfh)²/3: 0.06 rad at 3 GHz and 0.28 rad at 5 GHz for h = 10 ps. That error depends on the whole line's delay and the signal's bandwidth, so a ladder with shorter or longer cells and the same line has nearly the same error.

## Runs

All figures are from the schematic model: ngspice 45 transients of the pulse deck of the channel check (625 ps pulse, 30 ps edges unless stated) against the FFT of each model's own S21, in % of the peak (largest difference). "Against the current model" compares with the FFT of the current ladder's S21 and is not aligned in time.

| Ladder | Elements | Loss at 800 MHz (dB) | Delay (ps) | 1 ps | 5 ps | 10 ps | 20 ps | Against the current model, 1 ps |
|--------|----------|----------------------|------------|------|------|-------|-------|-------------------------------|
| current: two 1.5 mm cells and one loss group per 3 mm | 1387 | 3.000 | 1088 | 0.08 | 1.63 | 3.58 | 6.06 | 0 |
| one 3 mm cell and one loss group per 3 mm | 1281 | 2.999 | 1085 | 0.05 | 1.19 | 3.18 | 5.98 | 5.2 |
| four 1.5 mm cells and one loss group per 6 mm | 877 | 2.999 | 1091 | 0.09 | 1.91 | 4.03 | 6.45 | not run |
| one 6 mm cell and one loss group per 6 mm | 681 | 3.010 | 1100 | 0.02 | 0.44 | 1.75 | 3.72 | 11.2 |

| Current ladder, other settings | 1 ps | 5 ps | 10 ps | 20 ps |
|--------------------------------|------|------|-------|-------|
| gear | 0.30 | 3.79 | 5.77 | 6.98 |
| trap, xmu = 0.45 | 0.63 | 2.51 | 3.84 | 5.16 |
| trap, xmu = 0.40 | 1.13 | 4.26 | 6.32 | 8.62 |
| trap, 60 ps edges | 0.05 | 0.91 | 2.30 | 4.92 |

A calculation of the warped response from the current ladder's S21 (Python, no transient) gives 1.70%, 4.72% and 8.34% at 5, 10 and 20 ps, close to the transients; ngspice takes shorter steps than the cap near the edges, so the transient at 10 and 20 ps is somewhat better. The same calculation with the S21 multiplied by a Gaussian low-pass shows the trade-off: a 6 GHz corner brings the 10 ps error to 2.3%, but the response then differs from the current model's by 2.4% at 1 ps, and a 5 GHz corner gives 1.9% and 3.2%.

## With the lane's loads

In a lane the channel sees 60 ps edges, the 34 ohm driver, the controller pad load (0.2 to 0.7 pF) and the DRAM pin's 1.0 pF with 60 ohm termination, which cut the content above a few GHz. The same comparison on the current ladder with those loads (ideal source behind a resistor, ngspice transient against the FFT of the loaded deck's ac response, `laneload.py` in the run folder) gives:

| Direction, near-end load | 1 ps | 5 ps | 10 ps | 20 ps |
|--------------------------|------|------|-------|-------|
| write (34 ohm at near, 60 ohm and 1 pF at far), 0.7 pF | 0.03 | 0.53 | 1.39 | 3.32 |
| write, 0.2 pF | 0.03 | 0.60 | 1.53 | 3.50 |
| read (34 ohm and 1 pF at far, 60 ohm at near), 0.7 pF | 0.03 | 0.54 | 1.65 | 2.36 |
| read, 0.2 pF | 0.03 | 0.66 | 1.93 | 2.77 |
| write, 0.7 pF, gear | 0.10 | 1.73 | 3.45 | 4.19 |
| read, 0.7 pF, gear | 0.10 | 1.72 | 3.99 | 5.75 |

These use linear sources, not the transistor driver and termination.

## Choice

Only the 6 mm ladder meets 2% at a 10 ps step, and it does so by cutting the ladder's bandwidth to about 7.7 GHz: its pulse differs from the current model's by 11% (9% with 60 ps edges) and its delay grows by 12 ps. No ladder change kept the model's accuracy and met 2% at 10 ps in the channel check's configuration, so the current ladder stays. With the lane's own loads and edges the current ladder stays within 2% at a 10 ps maximum step with trap (1.9% at worst), so a lane deck can use trap with a 10 ps maximum step; 20 ps (up to 3.5%) and gear (up to 4.0% at 10 ps) are not within 2%.
