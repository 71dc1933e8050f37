# Ring sensitivity, attempt 1: steering gate on the bias diode

## Change

Each starved stage became a current-steering stage. A 1:1 mirror of the ring's bias diode
(nfet_01v8_lvt w=8 l=8) feeds a source-coupled pair: the switch (w=2, gate at the stage input)
discharges the output, and the steering device (w=2, drain on vloc) takes the current while the
input is low. The steering gate was tied to the bias diode's gate, about 0.73 V at typical. The
pull-up is an unstarved pfet_01v8_lvt, and the NAND start keeps en in series with its switch.

## Command

The deck of the ring bench (`cuyver.bench_ring`, IREF at 100%) on this netlist at typical,
with the ring nodes, the switch and source currents written out.

## Figures (schematic, typical)

| Quantity | Value |
|---|---|
| period from the ring nodes | about 1.4 ns |
| clk_fast | never toggles: the tap is low for only 0.2 ns |
| switch current at the start of a fall | 60 uA peak, against 10 uA in the source |
| S | not measured |

## Result

The steering level put the source's drain at 0.15 to 0.2 V, at the edge of triode, where the
long source carries a large gate-drain capacitance. When the switch closed, that node took about
5 fC from the output in 0.1 ns, so the falling edges were fast and set by the charge, not by the
current. The duty cycle of the last node was then too short for the taps.
