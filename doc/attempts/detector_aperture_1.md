# detector_aperture, attempt 1

Track and hold ahead of the preamp. Two nfet_01v8_lvt switches (W 6 um, L 0.15 um), gated by
the detector clock, passed the taps to the gates of the input pfets, which grew to W 9 um, L 1 um
(9 um2 each, for the offset). The switches open as the clock falls, so the read was meant to
follow the clock's edge and not the preamp's ramp. The bench's tap resistance was cut from 2 kohm
to 500 ohm for this run, since the measured tap edge already carries the detector's load. The
detectors' follower was 12 um wide with an l=34 bleed (vloc_det running at 0.904 V).

    signoff sim signoff/cuyver.toml detector --corner typical --samples 0 -j 1

Schematic, typical: aperture -166.8 ps, offset 22.3 mV, 8 wrong decisions of 8, decision 2
(the whole period), precharge 0.88. fast_hot stopped in the bench, since no reading flipped
between the crossing 0.5 ns after and 0.3 ns before the clock.

The 80 fF of gate behind each switch and the source resistance hold the tap as it was one time
constant before the switch opens, about 100 to 170 ps, so the detector reads that much before
the clock edge, and the bench's 10 to 200 mV cases all read the other sign. That time constant
follows the switch's and the tap driver's resistance over the corners, so it cannot give a
30 ps spread with a 9 um2 input device. Taken back.
