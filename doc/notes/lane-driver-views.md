# pod_driver views for the lane's runs

In both lane runs every enable of the three drivers holds one setting: writing, all seven legs of each
driver drive; reading with 60 ohm of termination (term4), four legs pull up and the three write-only legs
rest. pod_driver groups its legs by their enables (four instances for seven legs), so a run still
evaluated four leg instances where its inputs allow one or two. spice/pod_driver.sp now carries two views
of the block for such runs: pod_driver_write (the seven legs as one instance, m=7, pull-up enable wr_en,
which the predrive's enables follow while writing) and pod_driver_term4 (the four terminating legs as one,
m=4, on pu_en_a; the three write-only legs as one, m=3). Each view keeps the predrive and every leg, so dx
drives the same seven legs; only the enable nets of the legs are joined. bench/lane.py puts the slice's
three drivers on the view of its run (slice_view). pod_driver itself is unchanged and is what every other
bench, the zq bench among them, simulates.

## Run

The same tt decks as the lane's measured runs (header and cells of /work/scratch/lane/run_tt_one,
schematic stage, codes of the last CI run at tt: pu 23, pd 30, reference 38, trim 27, code 125),
`bench/lane.py --codes ... --jobs 2`, before and after the change, each beside other work:

| Figure | pod_driver | Views |
|---|---|---|
| Bits compared, errors | 254, 0 | 254, 0 |
| Write eye, flight | 368.714 mV, 1118.88 ps | 368.713 mV, 1118.87 ps |
| DQ-DQS skew mean, worst | -5.91255, -35.3770 ps | -5.91243, -35.3779 ps |
| Write energy | 10.4366 pJ/bit | 10.4367 pJ/bit |
| Read eye | 421.649 mV | 421.648 mV |
| Sample phase, rise and fall slicer | 0.480453, 0.512397 UI | 0.480447, 0.512393 UI |
| Read energy | 15.0987 pJ/bit | 15.0967 pJ/bit |
| Write run CPU | 874.8 s | 588.8 s |
| Read run CPU | 813.4 s | 633.2 s |
| CPU per simulated UI | 5.84 | 4.22 |

Every figure moved by less than 0.01 ps, 0.01 mV or 0.02% (the receiver's read energy by 0.25%, its
window of the same waveform cut at another time point), and the runs cost a third (write) and a fifth (read)
less.

The model bench's channel run (bench/model_flow.py, channel_deck) reads through the same termination and
now takes pod_driver_term4 too. Its channel point at tt (pull-up code 23, standalone inputs, the two decks
run one after the other): pulse start -1774.1878 ps, low level 455.6846 mV, swing 734.6666 mV, fit
residual 2.0651 mV, eye 421.4304 mV and the pulse's sum the same to nine digits in both; 60.1 s of CPU on
pod_driver against 25.4 s on the view.
