# Zero-interval code, attempt 3: tap delay sized against the detector's aperture

## Change

The fast detector clock of attempt 2 was kept (two unstarved inverters from the sense
inverter). The tap path's delay stage (nfet_01v8_lvt w=8 l=8 sources, so its delay follows the
stage delay) was run at four and eight times the ring current, followed by one inverter or by a
chain of three, since the unstarved inverters track the detector's aperture over the corners
where the starved stage does not. Two trials also resized the delay stage: all devices to the
smallest (pfet w=0.42, switch w=0.84), and the switch to w=6.

## Command

`signoff sim signoff/cuyver.toml skew --corner C --samples 0`, schematic, mid trim code; a
zero-interval code of 2 to 4 LSB needs skew_ps of about -40 to -80 ps.

## Figures (schematic, skew_ps)

| Tap path | typical | slow_cold | fast_hot |
|---|---|---|---|
| stage at 4x, three inverters | +49 | +75 | +103 |
| stage at 8x, three inverters | +29 | +59 | +59 |
| stage at 8x, three clock-size inverters | +20 | +61 | +53 |
| stage at 4x, one inverter | -132 | -216 | -35 |
| stage at 8x, one inverter | -165 | -239 | -85 |
| smallest stage at 2x, one inverter | -57 | -215 | +97 |
| smallest stage at 4x, three inverters | +72 | no flip | +136 |
| switch w=6 at 2x or 4x, three inverters | not run | no flip | no flip |

## Result

The three-inverter chain holds the spread to 30 to 50 ps, but the offset then has the wrong sign
(the slow taps turn after the detector reads them, so a zero interval never arms). One inverter
gives the right sign on the skew bench at every corner, with a spread of about 180 ps. The
stage at 4x with one inverter was kept. The range bench of the whole run then gave
zero-interval codes of 5 at typical and 19 at slow_cold, and overflow at fast_hot, where the
-35 ps of the skew bench was not enough for a zero interval to arm in a conversion.
The stage at 8x gives 4 LSB at fast_hot but costs about 40 uA more in each ring, against the
power row. Meeting the row needs a detector whose aperture is short and steady over the corners.
