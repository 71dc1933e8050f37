# Ring sensitivity, attempt 5: steering bias from a divider and a current part

## Change

vst was taken from vloc through 20 kohm to a 475 kohm divider leg, with a mirror of 0.31 times
the ring current (w=2.5 l=8) through the 20 kohm, in place of 20 kohm carrying half the ring
current. The steering device became w=0.8 l=0.18, the stage pull-ups w=4.5, the stage sources
w=10 l=8 (5:4 on the 8/8 diode), and the stage and source nodes gained their estimated wire
(2.5 fF and 2 fF).

## Command

`signoff sim signoff/cuyver.toml ring --corner C`, schematic.

## Figures (schematic)

| Corner | S | Tfast (ns) | core current (uA) |
|---|---|---|---|
| typical | 0.836 | 2.20 | 390 |
| slow_cold | 0.641 | 2.78 | 291 |
| fast_hot | 0.730 | 1.74 | 533 |

## Result

S stays within 0.7 to 1.15 at typical and fast_hot (it was 1.01 and 1.40) but is 0.641 at
slow_cold. There the lvt nfets need about 0.8 V of VGS at the ring current, so each source
drain sits near 0.12 V in triode, and the pull-ups have little overdrive on a 0.99 V vloc, so
about 0.95 ns of the period does not follow the current. The row stays open.
