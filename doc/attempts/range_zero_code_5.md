# Zero-interval code, attempt 5: clock's starved stage at twice the ring current

## Change

With the tap drivers moved onto the detectors' follower and the level-up fed from its own
inverters, the zero-interval offset moved: the conversion bench's 0.2 ns codes put it near 0
LSB at typical, -5 at slow_cold and +3 at fast_hot, and a zero interval read overflow at
typical and slow_cold. The clock's own starved stage was given a second source (two of w=8
l=8, twice the ring current), to move the clock against the taps.

## Command

`signoff sim signoff/cuyver.toml skew --corner C --samples 0`, schematic, mid trim code. A
zero-interval code of 2 to 4 LSB needs skew_ps of about -40 to -80 ps.

## Figures (schematic, skew_ps)

| Clock stage | typical | slow_cold | fast_hot |
|---|---|---|---|
| one source (kept) | +12.7 | +107.3 | -32.4 |
| two sources | +104.6 | +101.1 | not run |

## Result

The faster clock stage moved the skew the wrong way at typical and hardly at slow_cold, so the
single source stays. The skew spreads 140 ps over the corners against a window of 40 ps; the
detector's aperture alone spreads 26 to 100 ps (detector bench). The row stays open.
