# Power, attempt 1: tap-path delay stage without steering

## Change

The tap-path delay stage of each ring lost its steering device, so its four sources draw current
only while the stage switches, and its input nfet went from 2 um to 0.64 um to keep the tap's
delay. The two ring followers went from W 40 um to W 30 um to hold vloc at typical with the lower
current, and each ring's steered sink became a mirror of 1.2 times the ring current beside an lvt
nfet of W 0.6 um and L 1.5 um with its gate on vloc, so that vloc_step holds at every corner.

## Command

`signoff sim signoff/cuyver.toml power --corner typical`, schematic, about 940 CPU seconds each.

## Figures (schematic)

| Design | power at typical | core current, rings stopped |
|---|---|---|
| steered delay stage, followers of 40 um | 0.662 mW | 307 uA |
| this attempt | 0.582 mW | 263 uA |

The core currents come from the supply bench with the supply current saved.

## Result

Kept. The row is missed by 0.082 mW.
