# Conversion error, attempt 3: detectors and tap drivers on a third follower, bias charge balance

## Change

A third follower supplies both detectors and the rings' tap drivers, with a dummy sink for each
ring (spice/cuyver_sink.sp) steered like the rings' own. A device on each ring's bias
(nfet_01v8_lvt w=4 l=8, drain on the enable's inverse) takes back the gate charge that the
starving sources give at each start, which had raised ibias 3.7 mV and drifted the periods by
2% over 150 ns. The rings' dummy sinks went from 3.4 to 2.4 times the ring current, the
detectors' to 3.1 times, which holds each ring's vloc step within 2.4 mV at every corner.

## Command

`signoff sim signoff/cuyver.toml conversion --corner C`, schematic.

## Figures (schematic)

| Corner | trim code | codes at 0.2, 0.5, 0.9 ns | LSB, ps | code error, LSB |
|---|---|---|---|---|
| typical | 33 | 19, 33, 54 | 19.82 | 1.13 |
| fast_hot | 35 | 11, 24, 42 | 21.51 | 1.54 |
| slow_cold | 29 | 35, 49, overflow | 19.31 | none |

## Result

Met at typical, 0.04 LSB over at fast_hot, where the trim step of about 3.9 ps leaves the LSB at
21.5 ps. At slow_cold the zero-interval offset is about 24 LSB, so 0.9 ns passes the count
limit; that offset is the detector's aperture at slow_cold.
