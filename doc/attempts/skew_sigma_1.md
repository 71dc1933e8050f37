# Skew sigma, attempt 1: unstarved launch and taps from s1

## Change

The start stage gained an unstarved nfet pair from s0 to ground, gated by en and by enl (en
through three inverters on vloc), so the first fall of s0 no longer waits on the starving
source. The taps and the detector clock were moved from s2 to s1, whose first edge is the
unstarved rise that follows, and they now pass only unstarved gates: a sense inverter, then
two gates each to tap and to dtap, with tapb one gate after tap. The starved delay stages in
the tap and clock paths were removed. The skew bench now judges the first reading and reports
a sample that does not flip with its hit voltage and interval at both ends of the search.

## Command

`signoff sim signoff/cuyver.toml skew --corner typical --samples 20 -j 2`, schematic, mid trim
code, and `--samples 0` at each corner for the nominal circuit.

## Figures (schematic, skew_ps)

| Run | typical | slow_cold | fast_hot |
|---|---|---|---|
| nominal circuit | -59.0 | -111.8 | -37.1 |
| 20 mismatch samples | -94.2 to -42.3, sigma 15.1 | not run | not run |

Every one of the 20 samples flipped, against 5 of 20 that never flipped before (sigma 138.6 ps).

## Result

The sigma fell from 138.6 to 15.1 ps, still above the 10 ps of the row and the plan's 7 ps. The
path from en to the first tap and clock edge is now about 0.6 ns of unstarved gates at typical,
and the gates after s1 (a 0.6 um nfet sense inverter, minimum-length tap and clock inverters)
and the detector's own offset were not sized for mismatch in this attempt. The row stays open.
