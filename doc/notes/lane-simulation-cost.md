# Lane: simulation cost

A transient of the whole slice (about 4,900 kit devices, three channels of 1,387 elements each) first ran at about 0.3 ns of simulated time per CPU minute, so a 100 ns run would have taken over five hours. Three causes were found and fixed.

| Cause | Seen | Fix |
|---|---|---|
| Netlist expansion of the kit's per-device model subcircuits | minutes of set-up, 4 GB | `set ngbehavior=hs` in the run folder's `.spiceinit` (see lane-ngspice-setup.md) |
| Every node saved | 6.7 GB and growing | `save` of the measured vectors only |
| Sparse 1.3 matrix factor and solve | a large share of each time point | `.option klu`; about 4 to 5 times faster per simulated ns on a 2.5 ns trial |
| Time step held at the 5 ps cap | about 240 time points per ns | a 10 ps cap: the loaded channel stays within 2% of its S21 pulse response at that step (channel-step-size.md) |

A 6 ns run of the transmit path alone (ser_tree, one DQ and two DQS drivers, about 2,000 devices) spent 29 of its 47 s of analysis in device evaluation, 9 s in matrix factoring and 4 s in solving, over 678 time points. Device evaluation is now most of the cost; it grows with the device count of the slice, and the pod_leg (118 devices, 21 in the slice) is the largest share.

The write and the read are separate runs, so they run on two cores at once. Each runs the whole slice.

## Second pass

A first-cut read burst still took about ten Newton iterations a time point at every corner, and the
ss read crawled while the ff read could not start. Three more changes (lane-ss-ff-attempt-2.md) put
the pads on the kit's ESD diode variants, group the legs of each driver and the seven dummy strobe
loads as instances with `m` (5,600 device instances of the slice become 3,950), and hold the
transmit clocks still in the read run. A whole lane (a 24-bit probe read, the write and the read,
367 UI) then cost 4.8 to 6.2 CPU seconds per simulated UI at the three corners, and each write or
read run 11 to 17 minutes of wall time with the three corners run side by side on 8 cores.

## Third pass

The runs were measured again block by block and setting by setting (lane-cost-measured.md). Three
quarters of a run is device evaluation, about 15 ms a Newton iteration for the slice's 2,895 MOSFETs, and
the 10 ps cap that the channel needs sets the step. A charge tolerance of 0.1 pC stopped the smallest nodes
from rejecting and shortening steps, the write's operating point lost its gmin stepping, and the write
ends at its last strobe edge: 10% fewer Newton iterations in the read and 8% in the write, with every figure
within 0.3 ps and 0.25 mV. Splitting the read into chunks side by side (lane-split-read.md) shortens the
read but not the lane, and costs 58% more read CPU.
