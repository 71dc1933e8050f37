# Power, attempt 2: lower vloc through narrower followers

## Change

On the core before the preamp detector and on top of attempt 1 there, the ring followers went
from W 30 um to W 12 um and the detectors' follower
from W 40 um to W 16 um. That lowers every vloc by about 56 mV at typical, and with it the
crossover current of the tap buffers and the detectors and the current of the sinks' part gated by
vloc.

## Command

`signoff sim signoff/cuyver.toml supply --corner typical` on a copy of the netlists, then the same
deck with the supply current saved (`ngspice -b`), schematic. The power is estimated from attempt
1's measured 0.582 mW and the change of the core's current, weighted by the time the rings run in
the power deck (about 15%).

## Figures (schematic)

| Figure | attempt 1 | narrower followers |
|---|---|---|
| core current, rings stopped | 262.6 uA | 249.9 uA |
| core current, rings running | 435.3 uA | 416.6 uA |
| estimated power at typical | 0.582 mW | 0.558 mW |
| rings' vloc running at typical | 1.033 V | 0.977 V |
| vloc_step at typical | +0.42 mV | -3.04 mV |

## Result

Not kept. It still misses 0.5 mW, takes 56 mV of headroom from the rings at slow_cold, where their
sensitivity to the bias current is already below the plan's 0.7, and needs the sinks sized again.
