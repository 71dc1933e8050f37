# detector_offset, attempt 1

The first pulsed detector had a larger input pair (nfet_01v8_lvt W 8 um, L 0.3 um, 2.4 um2 a
device) and a regenerative nmos pair of W 2 um, L 0.15 um, with the latch's tail at 5 um and its
set and reset pull-ups at 2 um (commit 64ca133).

The offset was bisected with the detector bench's own functions (`judge_offset` in
`cuyver.bench_detector`) on the lone detector, driven by the clock and slow-tap edge of a core
run at typical, with the kit's mismatch switched on (`MC_MM_SWITCH=1`) at seeds 1 to 3. The
driver was a scratch script that swapped the header's mismatch switch and seed. Schematic.

| Run | offset_mv |
|---|---|
| no mismatch | 12.9 |
| seed 1 | -15.8 |
| seed 2 | 17.9 |
| seed 3 | 20.4 |

The nominal detector already reads 12.9 mV, and the samples spread about 15 mV around it, so
every bound of 15 mV is missed. The full bench at typical gave 13.5 mV without mismatch
(`signoff sim signoff/cuyver.toml detector --corner typical --samples 0`). The larger pair
also took the decision to 0.97 of half the period at typical and lowered vloc by 28 mV, so the
next attempt went back to the first circuit's latch sizes.
