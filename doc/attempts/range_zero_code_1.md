# Zero-interval code, attempt 1: starved delay stage in the detector-clock path

## Change

Each ring's detector clock passed a current-steering delay stage biased from the ring's own
bias diode at twice the ring current (two nfet_01v8_lvt w=8 l=8 sources), between the sense
inverter and the clock inverter. The taps came straight from the sense inverter through the tap
driver. Two trials on the same netlist: the delay stage at four times the ring current, and the
detector clock taken straight from s2 through the clock inverter.

## Command

`signoff sim signoff/cuyver.toml range --corner typical` (and slow_cold), schematic.

## Figures (schematic)

| Variant | typical | slow_cold |
|---|---|---|
| delay stage at 2x | 21 | 36 |
| delay stage at 4x | 19 | not run |
| clock from s2, no delay stage | overflow (a zero interval never arms) | not run |

## Result

The delay stage is only about 80 ps of the offset. The rest is the detector's aperture (it reads
the taps 209 to 337 ps after its clock crosses vloc/2) and the clock's slow ramp, so the
stop-path offset was about 440 ps at typical. Taking the clock from s2 moved the trip point onto
the ring's slow ramp and made the offset negative.
