# Trim carries, attempt 2: smaller fine unit and a long reference mirror, after the stage sources were widened

## Change

The stage sources went from 10/8 to 14/8 (diode 11.2/8) so that the fast ring meets 3 ns at
slow_cold with iref at its stated 10 uA, which raised S*T at typical from about 1.9 to 2.25 ns
(ring bench), and the carries with it. Three changes were tried on top of that netlist, one
after the other:

1. The fine diode got an eleventh unit, so the fine unit is 10/11 as large (kept).
2. The reference mirror's five nmos went from w=1 l=2 to w=4 l=8, which cut the spread of the
   slow ring's period at a fixed code over the ten samples from 5.1% to 3.3% (kept).
3. Every fine unit and the fine diode twice as wide, w=0.9 (not kept).

## Command

`signoff sim signoff/cuyver.toml carry --corner typical --samples 10`, schematic, and the whole
run of `.ci/run` on a clean clone of commit caf22d6 for the kept netlist.

## Figures (schematic)

| Netlist | carry, largest of ten samples | range of the ten |
|---|---|---|
| 14/8 sources, ten fine diode units (whole run of commit 3fcba88) | 3.085 ps (sample 5, 15 to 16) | 2.305 to 3.085 ps |
| with change 1 | 3.088 ps (sample 9, 15 to 16) | 1.93 to 3.088 ps |
| with changes 1 and 2 (whole run of commit caf22d6) | 3.11 ps (sample 4, 31 to 32) | 2.272 to 3.11 ps |
| with changes 1, 2 and 3 | 3.14 ps (sample 4, 31 to 32) | 2.273 to 3.14 ps |

## Result

Missed by one sample of ten. Twice the unit area left sample 4 where it was, so the unit's own
matching does not set that carry. A smaller unit still costs range: the trim bench gives 65.4 ps
at typical and 62.8 ps at slow_cold with eleven units, so twelve would leave about 57.6 ps at
slow_cold, under the 60 ps row.
