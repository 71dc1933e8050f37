# Power, attempt 3: smallest delay stage

## Change

On the core before the preamp detector and on top of attempt 1 there, the tap-path delay
stage's input devices went to the smallest the kit allows
(pfet_01v8_lvt W 0.42 um L 0.35 um, nfet_01v8_lvt W 0.42 um) and its sources from four to two,
so that the sense inverter's output, which drives the stage and the clock driver, switches faster
and passes less crossover current.

## Command

`signoff sim signoff/cuyver.toml supply --corner typical` on a copy of the netlists, then the same
deck with the supply current saved (`ngspice -b`), schematic.

## Figures (schematic)

| Figure | attempt 1 | smallest delay stage |
|---|---|---|
| core current, rings stopped | 262.6 uA | 262.6 uA |
| core current, rings running | 435.3 uA | 434.3 uA |
| estimated power at typical | 0.582 mW | 0.582 mW |

## Result

Not kept. The saving is under 1 uW, and on the earlier single-supply core the same stage moved the
detector clock's lead over the tap by 25 ps, about one LSB.
