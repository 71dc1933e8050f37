# Trim step and range, attempt 1: unit at 0.102% of the ring current, ratios held over the corners

## Change

The fine unit went from a 2/4 lvt pfet in weak inversion to two w=0.45, l=20 lvt pfets in
series in strong inversion, and every pmos current of cuyver_trim became a count of copies of
one base stack (w=2.4, two l=20 in series) or of the fine unit. The unit then holds 0.1013 to
0.1025% of the ring current at every corner. It is sized for the middle of the S*T window that
the ring bench gives today. The base branch's nmos was still a 0.46 um device against the 2 um
reference diode (commit 6117fab).

## Command

`signoff sim signoff/cuyver.toml trim --corner typical` and `--corner fast_hot`, schematic,
about 15 CPU minutes each on a loaded machine. S and Tfast came from
`signoff sim signoff/cuyver.toml ring --corner typical,slow_cold` and `--corner fast_hot`
on the DAC before this one.

## Figures (schematic)

| Corner | S | Tfast, ring bench | S*T | largest step | range (lesser side) | fast period, trim bench |
|---|---|---|---|---|---|---|
| typical | 1.012 | 2.075 ns | 2.10 ns | 2.55 ps | 62.95 ps | 2.05 ns |
| fast_hot | 1.387 | 2.004 ns | 2.78 ns | 2.36 ps | 52.84 ps | 1.65 ns |
| slow_cold | 0.670 | 2.419 ns | 1.62 ns | not run | not run | not run |

## Result

Not kept. The ring current at mid code ran 10.1, 11.9 and 13.8 uA at slow_cold, typical and
fast_hot (own operating-point deck of cuyver_trim), so the fast_hot period fell to 1.65 ns and
its range to 52.8 ps. The base branch's nmos became a copy of the reference device, which holds
the ring current to 11.06 to 11.85 uA. The sweeps were not repeated on that netlist.
