# Power, attempt 1: tap-path delay stage without steering

## Change

The tap-path delay stage of each ring lost its steering device, so its four sources draw current
only while the stage switches, and its input nfet went from 2 um to 0.64 um. The two ring
followers went from W 40 um to W 33 um to hold the rings' vloc at typical with the lower current.

## Command

`signoff sim signoff/cuyver.toml power --corner typical`, schematic, about 940 CPU seconds each,
and `signoff sim signoff/cuyver.toml ring --corner typical` for the core's running current.

## Figures (schematic)

| Core | delay stage | power at typical | core current, rings running |
|---|---|---|---|
| three followers, steered sinks, pulsed detector | steered | 0.662 mW | |
| same | unsteered, followers at 30 um | 0.582 mW | |
| preamp detector, clock-path stage, sinks gated by vloc | steered | not run | 437.5 uA |
| same | unsteered, followers at 33 um | 0.750 mW | 396.1 uA |

## Result

Kept. The row is missed by 0.25 mW on the current core.
