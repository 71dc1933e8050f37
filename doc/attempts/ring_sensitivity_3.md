# Ring sensitivity, attempt 3: steering from an inverter of the input

## Change

The steering gate was driven by a small inverter of the stage input (a small NAND copy in the
start stage), so that the current leaves the output while the input is low and the pfet rises
unopposed. A variant kept the output-gated steering device beside it. A third variant dropped
the switch and hung the source directly on the output under the pfet.

## Command

The ring bench's decks (`cuyver.bench_ring`, IREF at 95% and 105%) on copies of the netlist.

## Figures (schematic)

| Variant | Corner | S | Tfast (ns) |
|---|---|---|---|
| inverter-driven steering | typical | 0.37 | 3.42 |
| same, NAND copy with 1.26 um nfets | typical | 0.24 | 2.87 |
| | fast_hot | 0.03 | 1.94 |
| | slow_cold | no clock | |
| both steering devices, pfet 2, switch 2 | typical | 0.57 | 3.80 |
| both, pfet 3, switch 4, two sources | typical | 0.46 | 3.30 |
| source on the output, pfet 2 | fast_hot | 0.21 | 2.78 |
| | typical, slow_cold | no clock | |

## Result

Missed. With the steering gate switching at mid-swing, both branches are off while the input
passes from the inverter's trip point to the switch threshold, the source's drain collapses into
triode and returns its charge to the output when the switch closes. Without a switch, the source
runs into triode at the bottom of every fall and its gate capacitance holds the node there.
