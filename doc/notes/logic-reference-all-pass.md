# Logic: a bit that passed at every delay point counted as zero width

On a first hand-made parameter set with a near-ideal pulse response, the reference search failed on DQ0:
its width was zero at every reference code although its eye was almost one UI wide.

## Cause

The search steps the delay four codes at a time. With an eye of 0.96 UI the fail window between two eyes
was narrower than a step, so every point passed, the one pass run touched both ends of the line, and a run
touching an end is never whole.

## Fix

A bit whose every point passed over more than one UI is given a width of codes per UI less one step
(`rtl/vref_search.sv`, `all_pass` from each bit's width tracker, now `rtl/width_track.sv`), since its fail window is narrower than that
step. Read centring sweeps every code and still requires a whole window.
