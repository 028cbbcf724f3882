# Strobe line: bias kick and unfinished tails at the fast, hot, low-supply crossing

At the lock dly_cal holds the master's line at 2 UI, so each stage at code 160 crosses mid-rail about a
quarter UI after its input. The architecture expects each stage to finish its swing before the next
strobe edge, so that the first edge after an idle strobe is within 10 ps of the later ones, and budgets
25 ps of rise-to-fall difference for the whole strobe path. The delay bench misses both at every locked
corner; at ff transistors, 100 °C, VDD 1.71 V and VDDQ 1.14 V (the fast, hot, low-supply crossing, trim 6
from dly_cal) it gives its worst figures so far: the first edge 72.8 ps late and 86.5 ps of rise-to-fall
at code 160, against 46.7 and 50.8 ps at the locked ff corner (trim 10). The note "Crossed corners" has
the bench runs.

## Runs

The delay bench's own strobe path deck, built by bench/delay.py's functions from the crossing run's
netlists (schematic) and header, or the ff corner's header from tools/corner_header.py, at the trim
dly_cal found, code 160, one warm-up burst and one measured burst of four edges. The variants change only
the bias: bias_p and bias_n replaced by ideal sources at their levels before the burst ("held"), or one
more MIM on each bias node beside dly_bias's 20 x 20 um (0.71 pF at ff). Each run took 12 to 16 s of one
core (65 s at the 2 ps step); the decks were scratch files and are not kept. The runs as built come within
4 ps of the bench's figures at code 160.

| Conditions, variant | First edge late | Rise to fall at the line's output | Of it, dqs_rx (clk) | bias_n, bias_p in the burst |
|---|---|---|---|---|
| crossing, trim 6, as built | 69.0 ps | 85.5 ps | 36 ps | +46 mV, −34 mV |
| crossing, 40 x 40 um more on each node (2.9 pF) | 70 ps | 73 ps | 36 ps | +35 mV, −29 mV |
| crossing, 80 x 80 um more on each node (11.4 pF) | 68 ps | 57 ps | 36 ps | +20 mV, −20 mV |
| crossing, bias held | 63.7 ps | 35.8 ps | 36 ps | held |
| crossing, bias held, time step at most 2 ps (20 ps in the bench) | 63 ps | 34 ps | 36 ps | held |
| ff, trim 10, as built | 44.3 ps | 49.4 ps | 35 ps | +46 mV, −26 mV |
| ff, trim 10, bias held | 37.9 ps | −4.8 ps | 35 ps | held |

## Causes

**Rise to fall.** Each burst kicks the bias nodes: bias_n rises by 46 mV and bias_p falls by up to 34 mV
within four edges. The charge can only come from the stages on these nodes (the line's eight and the
seven dummy first stages), whose starving devices' gates see their drains swing; which capacitance carries
most of it was not probed. The kick speeds the two edges unequally and adds about 50 ps of fall after rise
at code 160, at the crossing and at ff alike. With the bias held, the line's own part is about 0 ps at the
crossing and −40 ps at ff, so at ff the kick and the line's balance largely cancel, and at the crossing
(hotter, lower supply, weaker trim) nothing cancels it. The rest is dqs_rx's own 35 ps, which is there at
both conditions. More decoupling helps little: sixteen times the present capacitance still lets the nodes
move 20 mV and leaves 57 of the 85.5 ps.

**First edge.** Holding the bias changes the first-edge error only from 69 to 64 ps, and a 2 ps time step
gives the same, so most of it is neither the bias nor the integration. Each of the first seven stages
takes 6 to 12 ps longer over its first transition than over its later ones; the last stage, which drives
the clock splitters, adds 1 ps. In a train, each stage's output is still 27 to 64 mV short of its rail
250 ps before its next mid-rail crossing, about 90 ps before the next edge reaches the stage's input (odd
taps at 1.646 to 1.648 V against 1.71 V). After idle it starts from the rail, and a little above it from
the previous stage's Miller kick (1.734 V), so the first edge has further to go. Which device sets the
slow end of each swing was not probed.

## Proposed mends

Neither is small, and both would move the lock, the codes per UI and the range at every corner, so
neither was made here.

- Bias: drive bias_p and bias_n from a low output impedance during a burst (a buffer from dly_bias's
  diodes to the lines' bias nodes), or keep the starving devices' drains from swinging at their gates
  (cascoded starving devices). Decoupling alone is not a practical mend.
- Tails: finish each stage's swing within a half period at the lock. The second cut's bypass devices
  did, at the cost of a CMOS delay in every stage; the device that sets the tail has to be found first.

dqs_rx's 35 ps of rise-to-fall is its own and is listed with it.

## Not run

The byte's case, with nine lines and the master switching on one bias, was not simulated; the kick there
would be expected to be larger. The variants were not run at ss or tt, nor over all codes.
