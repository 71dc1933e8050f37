# Conversion error, attempt 1: dummy sink steered instead of cut

## Change

The dummy sink of each ring (nfet_01v8_lvt w=16 and w=11, l=8, mirrored from the ring's bias
diode) was cut from vloc while the ring ran. A run of the 0.9 ns conversion at typical with the
ring clocks saved showed the fast ring closing on the slow one by 31, 26 and 20 ps in the first
cycles and by 14 to 18 ps later. The cut sink fell out of saturation at each start and pulled
the bias diode down by 22 mV, which settled over about 100 ns. A second switch (nfet_01v8_lvt
w=2 l=0.15 from vdd, gate en) now steers the sink current to vdd while the ring runs.

## Command

`signoff sim signoff/cuyver.toml conversion --corner typical`, schematic.

## Figures (schematic)

| Circuit | codes at 0.2, 0.5, 0.9 ns | LSB, ps | code error, LSB |
|---|---|---|---|
| before (whole run) | 19, 35, overflow | 19.9 | none |
| sink steered | 22, 38, 60 | 20.3 | 3.52 |

## Result

The 0.9 ns conversion converts at typical. The codes still rise by about 18.4 ps each against
the 20.3 ps that the trim search measured with both rings started together, so the error stays
at 3.5 LSB: the rings pull each other through their shared vloc (attempt 2).
