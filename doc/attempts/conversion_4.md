# Conversion error, attempt 4: charge balance of the widened stage sources

## Change

With the ks-referenced sense and the stage sources at 14/8, the charge-balance device on each
ring's bias was first scaled with the sources' gate area to 6.2 um. Tslow - Tfast then fell by
7% over the first 150 ns of a conversion at typical. A sweep of its width from 0.42 to 15 um
(receivers and core at trim 33 and trim_fast 4, 160 ns after START) held that difference
within 3% at 4.4 um, the width before the sources were widened, which was kept.

## Command

`signoff sim signoff/cuyver.toml conversion --corner C`, schematic, in the whole run of
`.ci/run` on a clean clone of commits 3fcba88 (charge balance 6.2 um) and caf22d6 (4.4 um).

## Figures (schematic)

| Corner | commit 3fcba88 | commit caf22d6 |
|---|---|---|
| typical | 1.81 LSB, codes 14, 29, 52 | 1.28 LSB, codes 14, 29, 51 |
| slow_cold | no value: ngspice stopped on a time step too small at trim1 | 1.79 LSB, codes 17, 31, 49, trim 31, LSB 20.72 ps |
| fast_hot | 2.35 LSB | 1.96 LSB, codes 11, 26, 48 |

## Result

Met at typical. Missed at slow_cold, where it was met before the rings were repaired (0.46 LSB),
and at fast_hot. At slow_cold the codes give 21.9 ps a code from 0.2 to 0.9 ns against the
20.72 ps that the periods bench measured at the chosen code, and an own run of the conversion
bench on the netlist before change 2 of trim_carry_2.md chose trim 32 and gave 0.43 LSB, so the
row there turns on one trim code.
