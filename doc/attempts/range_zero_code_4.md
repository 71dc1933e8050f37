# Zero-interval code, attempt 4: short aperture, clock through its own starved stage

## Change

The detector was rebuilt to read the taps close to its clock's edge. It evaluates while its
clock is low, and a pfet preamp with the clock on its gates reads the slow taps, so no gate
stands between the clock's edge and the read. Three clock paths were then tried, with the tap
path (the starved stage at four times the ring current and two inverters) left as it was:

1. one inverter from the sense node;
2. two inverters after the taps' own starved stage, so that the stage is common to both paths;
3. a starved stage of the clock's own at the ring current (one source of w=8 l=8 mirrored from
   the bias diode) and two inverters, kept.

## Command

`signoff sim signoff/cuyver.toml detector --corner C --samples 0` for the aperture,
`signoff sim signoff/cuyver.toml skew --corner C --samples 0` for the skew, and
`signoff sim signoff/cuyver.toml range --corner C` for the codes, schematic. A zero-interval
code of 2 to 4 LSB needs skew_ps of about -40 to -80 ps.

## Figures (schematic)

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| aperture, before (two clock inverters, nfet latch) | about 330 ps | 340 ps | 197 ps |
| aperture, this attempt | 105 ps | 169 ps | 61 ps |
| skew_ps, clock path 1 | no flip from -600 to 300 ps | not run | not run |
| skew_ps, clock path 2 | +151 ps | not run | not run |
| skew_ps, clock path 3 | -54 ps | -28 ps | -112 ps |
| zero-interval code, clock path 3 | 2 | 1 | 4 |

With clock path 1 the conversion bench at fast_hot read overflow at 0.2 ns, 3 at 0.5 ns and 30
at 0.9 ns. With clock path 3 the range bench gave zero-interval codes of 2 at typical (trim code
33, LSB 21.3 ps), 1 at slow_cold (trim code 28, LSB 19.8 ps) and 4 at fast_hot (trim code 38,
LSB 16.8 ps). At typical every range row was met (56 and 59 at 0.95 and 1.05 ns, overflow at
1.4 ns and for STOP alone). At slow_cold and fast_hot 0.95 and 1.05 ns read overflow, so the
bench exits with an error there and the row is not measured.

## Result

The aperture is now 110 to 280 ps shorter and spreads 108 ps over the corners, against 143 ps.
With the clock lagging the taps by a starved stage, the zero-interval code runs from 1 to 4
over the corners, against 5, 19 and overflow before, and lands in range at typical and fast_hot.
Any shift that follows the stage delay moves all three alike, so slow_cold cannot reach 2
without fast_hot passing 4. The remaining spread comes from the aperture and the unstarved
inverters, whose delays do not follow the stage delay. The row stays open.
