# Instance multiplier on a cell of kit devices

To cut the lane's device count, the legs of a pod_driver that share their enables became one
instance with `m` (seven legs as four instances), and the seven dummy first stages of dqs_load one
instance with `m=7`.

bench/leg_search.py then failed its own check at tt: the driver's pull-up read 703 ohm against a
seventh of the 240.6 ohm leg. A single pod_leg run on its own at code 31 gave 0.12 mA at VDDQ/2
with `m=1` on the instance and 0.24 mA with `m=2`, against 2.49 mA with no `m` at all.

Cause: the kit's devices inside pod_leg carry their own multiplier (`mult=186 m=186` on the base
finger). Under ngspice's default handling, an `m` on the enclosing instance replaces the devices'
own `m` instead of multiplying it, so every finger shrank to the instance's multiplier. With
`set ngbehavior=hs` the same instance multiplies them: 2.49 mA with `m=1` and 4.99 mA with `m=2`.

Fix: every run folder that includes pod_driver or dqs_load gets a `.spiceinit` with
`set ngbehavior=hs`. The lane and the delay bench had it already; bench/leg_search.py now writes it
too, and its check that the driver is a seventh of one leg (within 5%) catches the fault if it comes
back (34.37 and 34.25 ohm at tt, as before the grouping). bench/tx_tb.sp, which is run by hand,
says so in its header.
