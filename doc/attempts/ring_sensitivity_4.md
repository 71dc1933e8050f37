# Ring sensitivity, attempt 4: steering bias tied to vloc

## Change

The steering devices of all stages share one gate, vst, made from the ring's own bias: half the
ring current (nfet_01v8_lvt w=4 l=8 on the bias gate) flows from vloc through a 20 kohm
res_high_po_0p35. vst then sits about 0.1 V under vloc at every corner, so each switch takes the
current as its input nears the top and the source's drain moves by only about 0.1 V between the
two branches. Pfet w=3, switch w=3, steering w=0.75 in every stage, and the tap sense inverter
got a 3 um pfet so that it trips near the ring pfet's threshold. vref went from 1.65 to 1.605 V
to hold vloc at or under 1.08 V at fast_hot.

## Command

`signoff sim signoff/cuyver.toml ring --corner typical` (and slow_cold, fast_hot).

## Figures (schematic, DAC unit 0.11%, fast DAC at code 41)

| Corner | S | Tfast (ns) | vloc (V) | detector clock high | node swings (V) |
|---|---|---|---|---|---|
| typical | 1.30 | 2.42 | 1.034 | 0.36 | 0.67, 0.82, 0.80 |
| slow_cold | 0.76 | 2.62 | 0.995 | 0.53 | 0.80, 0.94, 0.93 |
| fast_hot | 1.35 | 2.49 | 1.082 | 0.15 | 0.45, 0.61, 0.56 |

## Result

Met at every corner, the ring_sensitivity row passes. Two things remain. S is above 1 at
typical and fast_hot and 0.75 at slow_cold, so S*T spreads 1.7 to 1 over the corners against
the plan's 1.22, and the trim step and range cannot both be met (see the trim DAC notes). At
fast_hot the nodes still swing only from about 0.5 V, and the detector clock is high for 15% of
the period. The vst divider was chosen between 14 and 20 kohm: 14 kohm gave S 0.74 at slow_cold
but 2.89 ns there.
