# Reference bench: run time of the operating points

`bench/vref_tb.sp` solves 128 operating points in one ngspice run, one `op` per code with `alter` on the code sources. About a third of them fall back to gmin stepping, because many decoder nodes are set only by off devices. With the default solver this took 28 s for the two-level cell. KLU (`option klu`) brought it to 19 s. A `.dc` sweep of one code source through behavioural bit sources was no faster, and raising itl1 or removing gmin stepping made it slower, so the bench keeps one `op` per code with KLU. The whole bench (operating points, settling and kickback) took 38 s at tt and 48 s at ff with VDDQ 1.26 V, each run alone on one core.
