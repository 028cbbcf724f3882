# Channel model

The channel is our own lumped model of one single-ended board line, used three times in a lane (DQ, DQS_T and DQS_C). It is an RLGC ladder of ideal R, L and C elements in `channel/channel.sp`, with extra branches for skin effect and dielectric loss. It is a board model, not IP, so it uses no kit devices. We do not use LTRA, TXL or CPL: LTRA stalls in ngspice, and TXL and CPL have no valid ac analysis, so the loss could not be checked with them.

## Ports

`.subckt channel near far VSS`

| Port | Meaning |
|------|---------|
| near | controller ball, to be joined to the DQ or DQS pad |
| far | DRAM ball, to be joined to the bench DRAM model |
| VSS | return (reference plane) |

The controller's pad and ESD load (200 fF) and the DRAM pin's 1.0 pF are not part of the channel. The bench adds them at its ends.

## Structure

From near to far the line is:

| Part | Length | Model |
|------|--------|-------|
| via at the controller | | T: 0.25 nH, 0.4 pF, 0.25 nH (35 ohm, 14 ps) |
| controller board | 66 mm | 22 sections of 3 mm |
| connector | | T: 0.5 nH, 0.5 pF, 0.5 nH (45 ohm, 22 ps) |
| module | 72 mm | 24 sections of 3 mm |
| via at the module | | T: 0.25 nH, 0.4 pF, 0.25 nH |
| line to the branch | 6 mm | 2 sections |
| open stub at the branch | 8 mm | 3 sections of 2.67 mm, open end |
| line to the DRAM ball | 6 mm | 2 sections |

The through path is 150 mm. The stub branches off 6 mm before the DRAM ball and gives a notch at 4.8 GHz (−28 dB).

Each section holds two LC cells of half its length (1.5 mm on the through path, 1.33 mm on the stub) and one group of loss branches for its whole length. At 8 GHz a cell is under a tenth of a wavelength, and the lumped ladder's own cutoff is above 30 GHz. Putting the loss branches in every other cell halves their element count. The loss per group is 0.06 dB at 800 MHz, so the lumping is not visible in the band.

## Line values

| Quantity | Value |
|----------|-------|
| inductance at high frequency | 0.2430 nH/mm |
| capacitance at 1 GHz | 0.1706 pF/mm |
| DC resistance (0.22 mm by 18 µm copper) | 4.4 mΩ/mm |
| skin coefficient `rskin` | 0.1665 Ω/mm at 1 GHz |
| loss tangent | 0.02 |

The skin branches are five parallel R-L pairs in series, with poles at 10 MHz, 100 MHz, 1 GHz, 10 GHz and 100 GHz. Their resistance rises as the square root of frequency to within 13% from 100 MHz to 8 GHz. Because each pair is causal, the internal inductance that goes with skin loss comes out of the same branches. The dielectric branches are five series R-C pairs with the same poles, a wideband Debye model, and give a loss tangent of 0.018 to 0.021 from 50 MHz to 20 GHz. The capacitance falls from 0.183 pF/mm at low frequency to 0.158 pF/mm at the top, as FR4's permittivity does.

The inductance and capacitance are chosen so that, with both branch groups in place, the line is 40 ohm with 6.84 ps/mm (relative permittivity 4.2) at 800 MHz. The skin coefficient is set so that the whole channel loses 3.0 dB at 800 MHz. That is about six times the value for smooth copper of this cross-section, so it also stands for roughness and for losses that are not modelled on their own. The table below was computed from the branch values in Python, not simulated.

| Frequency | R (mΩ/mm) | Z0 (ohm) | delay (ps/mm) | line loss over 150 mm (dB) |
|-----------|-----------|----------|---------------|----------------------------|
| 10 MHz | 13.6 | 55.2 | 9.74 | 0.17 |
| 100 MHz | 50.5 | 43.8 | 7.63 | 0.82 |
| 800 MHz | 146 | 40.0 | 6.84 | 2.85 |
| 2 GHz | 236 | 39.3 | 6.63 | 4.99 |
| 5 GHz | 356 | 39.0 | 6.52 | 8.60 |

Below 100 MHz the line's impedance and delay rise, as they do on any line whose resistance is comparable with ωL. At 800 MHz 2.38 dB of the 2.85 dB line loss is conductor loss and 0.47 dB is dielectric loss. The vias, connector and stub add the remaining 0.15 dB.

## Results

All figures come from the schematic model, run by `python3 channel/channel_check.py --dir RUN` (ngspice 45, batch mode, one thread). It runs `channel/channel_ac.sp` between 40 ohm references and a transient pulse deck that it writes into the run folder.

| Figure | Value |
|--------|-------|
| elements (R, L, C) | 1387 |
| insertion loss at 800 MHz | 3.000 dB |
| insertion loss at 100 MHz, 400 MHz, 1.6 GHz, 3.2 GHz | 0.85, 1.83, 4.97, 9.43 dB |
| DC transmission, 2·Vfar/Vsource | 0.992 |
| flight delay (transient) | 1088 ps |
| flight delay (FFT of S21) | 1088 ps |
| pulse peak at the far end (1 V source) | 0.430 V |
| pulse peak error, FFT against transient | 0.014% |
| largest difference, in % of the peak | 0.079% |
| rms difference, in % of the peak | 0.014% |

The loss is read from a log sweep (100 points a decade, 1 MHz to 10 GHz), interpolated in log frequency. The check fails when the loss is more than 0.2 dB from 3.0 dB or the model has more than 3000 elements.

![Insertion loss](../plots/channel_loss.png)

The plot is written by `python3 channel/plot_loss.py` from the ngspice ac run of `channel/channel_ac.sp` on `channel/channel.sp`.

## Pulse check

The transient drives one 625 ps pulse (1 V, 30 ps edges from 0 to 100%, starting at 100 ps) through 40 ohm into the channel, loaded by 40 ohm, with a 1 ps maximum step over 12 ns. The same response is computed from a second ac sweep on a 20 MHz grid up to 20.48 GHz. Its first point, at 1 Hz, stands in for DC. The trapezoid's spectrum times S21/2 is transformed back with an inverse FFT of 32768 points. S21 keeps its full phase, so the flight delay is in the data and the result lands at its true time. The 20 MHz grid makes the period 50 ns, and the check fails if the FFT response beyond the 12 ns transient window exceeds 1% of the peak (it is 0.09%).

The flight delay runs from the source's 50% point to the far end's first rising crossing of half its peak. The rms difference is taken from two UI before that crossing to six UI after it, and the largest difference over the whole 12 ns. The check fails when the peak error, the largest difference or the rms difference exceeds 5% of the peak.

## Use in a lane

The transient's accuracy depends on its time step, because the ladder's cells are only about 10 ps long. With the same pulse we ran:

| Method | Max step | Largest difference | rms difference |
|--------|----------|--------------------|----------------|
| trap | 1 ps | 0.08% | 0.01% |
| trap | 2 ps | 0.30% | 0.05% |
| trap | 5 ps | 1.6% | 0.28% |
| trap | 10 ps | 3.6% | 0.54% |
| trap | 20 ps | 6.1% | 0.94% |
| gear | 1 ps | 0.30% | 0.05% |
| gear | 5 ps | 3.8% | 0.72% |
| gear | 10 ps | 5.8% | 1.1% |

A deck that carries the channel should therefore limit the step to 5 ps with trap, or 2 ps with gear. Three copies add about 4200 linear elements to a lane.

## Not modelled

The model has no temperature or corner dependence. Copper resistance rises by about 0.4% per °C, which is not included. Crosstalk between lines and the byte's skew are not in the channel (the behavioural model adds the skew). The model was not compared with a measured or field-solved line.
