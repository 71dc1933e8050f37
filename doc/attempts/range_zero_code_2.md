# Zero-interval code, attempt 2: fast detector clock, starved stage in the tap path

## Change

The detector clock came from the sense inverter through two unstarved inverters (tap-driver and
clock-inverter sizes), and the delay stage (at twice the ring current) and a clock-size inverter
moved into the tap path, ahead of the tap driver. A first trial with the clock path fast and no
delay stage anywhere measured how much of the offset the detector alone makes.

## Command

`signoff sim signoff/cuyver.toml skew --corner C --samples 0`, schematic, mid trim code. The
skew bench's skew_ps is the interval at which the first reading flips, so a zero-interval code
of 2 to 4 LSB needs skew_ps of about -40 to -80 ps.

## Figures (schematic, skew_ps)

| Variant | typical | slow_cold | fast_hot |
|---|---|---|---|
| fast clock, no delay stage | -347 | not run | not run |
| fast clock, delay stage at 2x in the tap path | -81 | -146 | +77 |

## Result

At typical the offset lands in range, but it spreads 220 ps over the corners. The ring's period
now holds within 8% over the corners, while the detector's aperture runs 111 ps at fast_hot to
422 ps at slow_cold, so a delay that follows the stage delay cannot cancel it. At fast_hot a
zero interval never arms.
