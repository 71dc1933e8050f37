# Ring sensitivity, attempt 2: steering gate on the stage output

## Change

The steering device's gate moved from the bias diode to the stage's own output, so the source's
drain sits at vloc less one gate-source voltage in both branches. Steering w=0.42, switch w=2,
pfet w=2, one w=8 l=8 source a stage. Commit "Current-steering starved ring stage and a ring
bench".

## Commands

`signoff sim signoff/cuyver.toml ring --corner typical` (and slow_cold, fast_hot) for the
committed sizes. The sizing trials ran the same bench decks on copies of the netlist.

## Figures (schematic)

| Sizes | Corner | S | Tfast (ns) |
|---|---|---|---|
| pfet 2, switch 2 (committed) | typical | 1.19 | 2.23 |
| | slow_cold | 0.49 | 2.35 |
| | fast_hot | 1.68 | 2.20 |
| pfet 3, switch 4 | slow_cold | 0.67 | 2.62 |
| | typical | 1.48 | 2.79 |
| pfet 3, switch 6 | slow_cold | 0.77 | 3.11 |
| | typical | 1.64 | 3.33 |
| | fast_hot | 1.85 | 3.17 |
| pfet 3, switch 6, two sources | slow_cold | 0.45 | 2.42 |
| pfet 3, switch 4, steering l=1 | typical | 0.65 | 1.91 |
| | slow_cold | 0.54 | 2.37 |

## Result

Missed at slow_cold. The switch wins over the steering device only once the input has risen
nearly to the output's level, and the output is kicked above vloc by the rising input, so each
fall waits for the end of the previous stage's rise. At slow_cold that wait follows the weak
pfet, not the current. At typical and fast_hot the same competition makes the period fall
faster than 1/I (S above 1), and at fast_hot the nodes swing only from 0.5 V to vloc.
