# detector_offset, attempt 5

The detector now reads the slow taps with a pfet preamp (input pair pfet_01v8_lvt W 4 um,
L 0.35 um, 1.4 um2 a device, tail W 8 um) that charges fa and fb from ground while the clock is
low, and fa and fb drive the latch's nfet pair (W 1 um). The set and reset latch is symmetric:
inverters of lead and lag pull the far side down, and the clear device on qb is matched by one
held off on q. The runs now drive the measured waveforms as behavioural sources, and no sample
stopped on a time step.

    signoff sim signoff/cuyver.toml detector --corner typical --samples 10 -j 1

Schematic, typical, ten mismatch samples.

| Figure | Value |
|---|---|
| offset_mv without mismatch | 1.1 |
| offset_mv over the samples | -4.1, -10.5, 14.5, 12.1, 8.8, -9.0, 7.7, -28.1, -12.6, 37.1 |
| sigma | 18.3 mV |
| samples within 15 mV | 8 of 10 |
| aperture_ps over the samples | 77 to 105 |

The nominal offset fell from 8.7 to 1.1 mV, so the spread is now mismatch alone. The input
pair's threshold mismatch is 10.89 mV um / sqrt(1.4 um2), 9.2 mV a device and 13 mV for the
pair, close to the spread of eight samples; the two outer samples add the latch's own mismatch,
which the preamp divides by only its small gain. A 5 mV sigma needs about 9 um2 a device, some
80 fF on each tap. The pair was not enlarged: the rings already lose most of their period
difference during a conversion (Tslow minus Tfast within 5 ps of zero with these devices, 2 to
3 ps with 1 um devices and 7 to 14 ps with the previous detector, against 16.8 ps from the trim
search at fast_hot), and the taps' slope and the stop-path offset move with their load. The
row stays open.
