# detector_aperture, attempt 2

A stronger integrating preamp, so that the latch fires soon after the clock edge at every
corner: input pfets W 18 um, L 0.5 um (9 um2 each), tail W 16 um, the clock-driven resets of fa
and fb W 1.68 um, and the latch's input pair W 3 um, L 0.3 um. The detectors' follower was 20 um
wide with the l=26 bleed. The bench was run with a 500 ohm tap resistance.

    signoff sim signoff/cuyver.toml detector --corner typical --samples 0 -j 1
    signoff sim signoff/cuyver.toml detector --corner slow_cold --samples 0 -j 1

Schematic. typical: aperture 321.1 ps, offset 4.4 mV, decision 0.998, precharge 0.95, tap slope
2.39 mV/ps, taps crossing at 0.45 V, vloc_det running at 0.922 V. slow_cold: the bench stopped
because the slow taps never crossed in the core run.

The 76 fF input gates slow the taps (their crossing moved from 0.18 to 0.45 V and their slope
from 4.0 to 2.4 mV/ps at typical), and at slow_cold today's tap drivers no longer switch them
within a half period. The aperture grew instead of shrinking. Taken back; the tap drivers must be
sized with the input pair.
