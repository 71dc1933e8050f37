# Power, attempt 3: smallest delay stage

## Change

On top of attempt 1, the tap-path delay stage's input devices went to the smallest the kit
allows (pfet_01v8_lvt W 0.42 um L 0.35 um, nfet_01v8_lvt W 0.42 um) and its sources from four to
two. The stage loads the sense inverter's output less, so that output and the tap driver after it
switch faster and pass less crossover current.

## Command

The supply bench's core deck with zero-volt sources in each block's vloc branch, `ngspice -b` at
typical, schematic, and the same deck with the fast ring's tap and clock edges measured at the
tenth cycle.

## Figures (schematic)

| Figure | attempt 1 | smallest delay stage |
|---|---|---|
| running core current, typical | 303.0 uA | 300.8 uA |
| estimated power, typical | 0.553 mW | 0.549 mW |
| detector clock rise before the tap falls, typical | 79 ps | 104 ps |

## Result

Not kept. The saving is 4 uW, and the clock's lead over the tap, which sets the stop-path offset,
grows by 25 ps, about one LSB.
