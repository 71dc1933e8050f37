# Zero-interval code, attempt 4: detector with a short aperture

## Change

The detector was rebuilt to read the taps close to its clock's edge. It now evaluates while its
clock is low, and a pfet preamp with the clock on its gates reads the slow taps, so no gate
stands between the clock's edge and the read. The clock comes from the sense node through one
inverter (nfet 4 um, pfet 2.52 um) in place of two. The tap path (the starved stage at four
times the ring current and its inverters) was left as it was.

## Command

`signoff sim signoff/cuyver.toml detector --corner C --samples 0` for the aperture, and
`signoff sim signoff/cuyver.toml range --corner typical` for the codes, schematic.

## Figures (schematic)

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| aperture, before (two clock inverters, nfet latch) | about 330 ps | 340 ps | 197 ps |
| aperture, this attempt | 80 ps | 172 ps | 33 ps |
| zero-interval code | overflow | not run | not run |

The range bench at typical (trim code 33, LSB 18.9 ps) gave codes 31, 33 and 52 at 0.95, 1.05
and 1.4 ns, overflow for STOP alone, and overflow for the zero interval, where the row wants 2 to
4.

## Result

The aperture is now 110 to 280 ps shorter, and the detector reads the slow taps before they
turn at a zero interval, so the first reading is "leads" and the conversion never arms. The
stop-path offset now lacks the part that the aperture used to give, and has the wrong sign at
typical. The taps' delay must come down, or the clock's go up, by an amount that follows the
ring's stage delay. The aperture still spreads about 140 ps over the corners, so a delay that
follows the ring cannot yet hold 2 to 4 LSB at every corner.
