# Trim carries, attempt 1: fine units in strong inversion

## Change

The fine unit went from a 2/4 lvt pfet at 12 nA in weak inversion (6.9% current sigma a unit in
an own mismatch deck) to two w=0.45, l=20 lvt pfets in series in strong inversion (1.43% at
w=0.42), every unit its own device.

## Command

`signoff sim signoff/cuyver.toml carry --corner typical --samples 10 -j 2`, schematic, about
5 CPU minutes a sample.

## Figures (schematic)

| Sample | Tslow at code 15 | 15 to 16 | 31 to 32 |
|---|---|---|---|
| 1 | 2.142 ns | 2.55 ps | 2.38 ps |
| 2 | 2.095 ns | 2.25 ps | 1.71 ps |
| 3 | 2.244 ns | 2.54 ps | 3.01 ps |
| 4 | 2.314 ns | 3.28 ps | 3.00 ps |
| 5 | 2.224 ns | 2.47 ps | 3.09 ps |
| 6 | 2.614 ns | 4.51 ps | 3.47 ps |
| 7 | 2.143 ns | 2.28 ps | 2.56 ps |
| 8 | 2.298 ns | 2.80 ps | 2.97 ps |
| 9 | 2.065 ns | 1.82 ps | 2.18 ps |
| 10 | 2.229 ns | 2.89 ps | 2.96 ps |

## Result

Kept, row missed in four of ten samples (largest 4.51 ps). The steps grow with the sample's period, so the
ring's own mismatch of S*T adds to the carries' error.
