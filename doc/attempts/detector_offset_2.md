# detector_offset, attempt 2

The committed detector keeps the first circuit's latch sizes (input pair W 2 um, L 0.15 um;
regenerative nmos W 1 um, pmos W 1 um, L 0.35 um) inside the self-timed evaluation pulse.

    signoff sim signoff/cuyver.toml detector --corner typical --samples 10 -j 2

Schematic, typical, ten mismatch samples.

| Figure | Value |
|---|---|
| offset_mv without mismatch | 9.3 |
| offset_mv over the samples | -36.0 to 35.4, sigma 23.8 |
| samples within 15 mV | 5 of 10 |
| decision_fraction over the samples | 0.72 to 0.83 |
| precharge_fraction over the samples | 0 to 0.20 |

The pair's own threshold mismatch is about 14 mV sigma at this size, and the regenerative
devices (0.15 and 0.35 um2) add more, so the spread is about five times the plan's 5 mV.
