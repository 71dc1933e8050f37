# detector_offset, attempt 4

The latch was turned over to read the slow taps where they cross. On the edge at which the
clock rises, tap falls and tapb follows it up one buffer later, so the taps cross at 0.07 to
0.21 V (0.12 V at typical). An nfet_01v8_lvt pair is off there, so the pulsed detector's
decision was left to its latch. This attempt used a pfet_01v8_lvt input pair (W 4 um, L 0.35
um) with a vloc-side tail of two series pfets, one on nor(clk, clr) and one on the end of the
evaluation pulse, regenerative pfets of W 4 um on the input side and nfets of W 1.5 um to vss,
nodes discharged to vss between decisions, and a NOR set and reset latch whose clear device on
qb is matched by a device held off on q. The level-up already loads q and qb alike.

The detector bench was run at each corner without mismatch (commit 020d92d, and b4d6733
without the keepers on dp and dn), schematic:

    signoff sim -j 1 --samples 0 signoff/cuyver.toml detector --corner CORNER

| Commit | Corner | offset_mv | aperture_ps | decision_fraction | precharge_fraction |
|---|---|---|---|---|---|
| b4d6733 | typical | 3.7 | 360 | 1.48 | 3.28 |
| b4d6733 | fast_hot | 25.0 | 233 | 1.11 | 8.42 |
| 020d92d | typical | not reached | not reached | 1.47 | 1.62 |
| 020d92d | slow_cold | not reached | not reached | 2 (one wrong) | 2.01 |

The nominal offset at typical fell from 8.7 to 3.7 mV, but the detector missed decision and
precharge at every corner, so its mismatch samples were not run. Four lvt pfets in series from
vloc to each output (two tail devices, the input device and the regenerative device) pass too
little current on a 1.0 V vloc, and the outputs take 0.5 to 0.8 ns to rise past the nfets'
threshold, where regeneration starts. Widening the tail to 8 um cut that to about 0.3 ns in a
lone-detector deck, but raised the charge from vloc to 86 fC a cycle. The aperture did not
shorten, since the clock's nor still switches only near 0.8 V on the clock's slow rise.

The branch went back to the pulsed nfet detector. The row stays open.
