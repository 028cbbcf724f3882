# Logic: a train's last word was checked past the burst

In the first drift run (`wrap_drift`), DQ0 wrapped at the low end of its line and the next re-centrings
moved it up by nine codes at a time until it wrapped back. Its probes passed at random, even at the centre.

## Cause

After the wrap the strobe delay was past two UI, so the last two samples of a read train fall after the
burst, on the idle DQ. The PRBS self-check and the 0x55 check masked only bit 15 of each word, which covers
a delay of up to two UI.

## Fix

Both checks now take a word only when the next word of the same train arrives, so the last word of every
train is never checked (`rtl/prbs7.sv`, `rtl/train_check.sv`). A train of eight bursts still checks 105 or
more bits. Word alignment needs no change: the right offset takes exactly the bits inside the burst. The
drift case then wrapped once at each end with no PRBS error and at least 0.43 UI of margin.

The same mask had broken the reference search in case `window_split` (a forced eye of 0.37 UI, DQ0 with two
whole pass windows): the upper window lies past two UI of strobe delay, its points failed at random on
several bits, and no run of eight reference codes had every bit 0.3 UI wide. With the fix the case trains
and takes the lower window.
