# Power, attempt 1: sinks gated by vloc and an unsteered delay stage

## Change

Each ring's dummy sink became one nfet_01v8_lvt of W 1.25 um and L 0.5 um with its gate on vloc,
behind the enable switch, in place of two mirrors of the ring's bias diode (W 16 and 11 um,
L 8 um). The tap-path delay stage lost its steering device, so its four sources draw current
only while the stage switches, and its input nfet went from 2 um to 0.64 um. The sinks now draw
what a running ring draws, so vloc holds within 0.11 mV at every corner.

## Command

`signoff sim signoff/cuyver.toml power --corner typical`, schematic, about 940 CPU seconds.

## Figures (schematic)

| Design | power at typical | vloc step at typical |
|---|---|---|
| before, sinks of 40 uA, steered delay stage | 0.523 mW | -12.3 mV |
| this attempt | 0.553 mW | -0.10 mV |

With both rings stopped the core draws 260 uA at typical: 142 uA in the two sinks, 70 uA in
the rings' steered stage sources and steering bias, and 48 uA of bias from vdd (supply bench
with zero-volt sources in each block's vloc branch). The delay stage no longer draws 44 uA for
the two rings, but the sinks had to grow by more than that, because they were 20 uA a ring short
of the running current and because the rings now run at 2.04 ns instead of 2.3 ns.

## Result

Kept, for the vloc step. The power row is missed by 0.053 mW.
