# detector_offset, attempt 3

On the committed detector the input pair was raised to W 4 um, L 0.3 um, the regenerative nmos
to W 2 um, L 0.3 um and the regenerative pmos to W 1.5 um, L 0.7 um, to cut the latch's share
of the mismatch.

The offset was bisected as in attempt 1 (the bench's `judge_offset` on the lone detector,
driven by the clock and tap edge of the committed detector's core run at typical, mismatch
switched on at seeds 1 to 4 by a scratch driver). Schematic.

| Run | offset_mv |
|---|---|
| no mismatch | 35.9 |
| seed 1 | -14.6 |
| seed 2 | 25.6 |
| seed 3 | 48.5 |
| seed 4 | 25.1 |

Decision took 0.94 of half the period at typical. The slower latch made the nominal offset
larger, because near the flip point the decision races the end of the pulse and the set and
reset latch is not symmetric (the clear device sits on qb, the level-up reads one side). The
spread about the nominal value stayed near 20 mV. The sizes were not kept.

The row stays open. The input pair sits at the taps' crossing, where an lvt nfet is in weak
inversion, so its gain over the latch is small and the latch's mismatch is not divided down.
Meeting 5 mV needs an input stage with gain ahead of the latch and a symmetric set and reset
latch, at a larger load on the taps.
