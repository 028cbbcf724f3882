# Leg search: unchecked inputs and results

The unit tests of the pod_leg code search run `bench/leg_search.py` against a stand-in for ngspice that answers from a synthetic resistance table. They found two holes.

A NaN current passed. `resistances` rejected a current of the wrong sign or zero, but NaN fails neither comparison, so a leg run with `leg 12 nan nan` gave a NaN resistance at code 12. The binary search never visited code 12 on the test table, and `max` in `largest_step` dropped the NaN, so the search printed normal figures and exited 0. Fix: any current that is not finite is rejected.

Nothing judged the driver run. The script ran the seven-leg driver at the codes found and printed its on-resistance, but a driver with only six working legs printed about 40 ohm and the script still exited 0. Fix: each side of the driver must lie within 5% of a seventh of its leg, else the search fails.

Both tests now pass on the fixed script.
