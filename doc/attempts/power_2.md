# Power, attempt 2: lower vloc through a narrower follower

## Change

On top of attempt 1, the follower went from W 80 um to W 30 um, which raises its gate-source
voltage and lowers vloc by about 62 mV at typical. The crossover current of the tap buffers and
the detector, which sets the sinks, falls with vloc.

## Command

The supply bench's core deck (both rings started at 40 ns, mid trim code) with zero-volt
sources in each block's vloc branch, `ngspice -b` at typical and slow_cold, schematic. The power
is estimated from attempt 1's measured 0.553 mW and the change in running current, since the
sinks are resized to the running current.

## Figures (schematic)

| Figure | attempt 1 | follower W 30 um |
|---|---|---|
| running core current, typical | 303.0 uA | 283.6 uA |
| estimated power, typical | 0.553 mW | 0.518 mW |
| vloc running, typical | 1.020 V | 0.958 V |
| vloc running, slow_cold | 0.987 V | 0.940 V |
| Tfast, typical | 2.02 ns | 2.07 ns |
| Tfast, slow_cold | 2.39 ns | 2.65 ns |

## Result

Not kept. It still misses 0.5 mW, slows the fast ring by 11% at slow_cold, where the ring's
sensitivity to its bias current is already the lowest, and takes 47 mV of headroom there.
