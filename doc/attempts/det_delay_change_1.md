# det_delay_change, attempt 1

The two dummy sinks on vloc_det (spice/cuyver_sink.sp) are gone. vloc_det carries a fixed bleed,
a res_high_po_0p35 of l=26 (about 26 kohm, 39 uA at typical), and its follower is 20 um wide
against 40 um for the rings' followers. The supply bench now runs a second transient with the
slow ring at the fast ring's code 41, so that the two periods are equal and the fast clock stays
at the phase of a zero interval, and prints the change of the tap-to-clock delay between the
first cycle 5 ns after both rings start and the cycles after 90 ns.

    signoff sim signoff/cuyver.toml supply --corner CORNER -j 1

Schematic.

| Corner | vloc_det stopped | vloc_det running | tap delay change | clock delay change | det_delay_change_ps |
|---|---|---|---|---|---|
| typical | 1.039 V | 0.942 V | 0.6 ps | 2.0 ps | -1.39 |
| slow_cold | 0.994 V | 0.923 V | 5.2 ps | -1.5 ps | 6.70 |
| fast_hot | 1.075 V | 0.967 V | 0.8 ps | 15.7 ps | -14.86 |

The same bench on the core before the change (sinks on vloc_det, the supply bench and its script
copied onto a clean checkout of 527b928) gave -2.68 ps at typical, 0.37 ps at slow_cold and -15.91 ps at fast_hot, where
the clock delay moved from -72.6 to -89.4 ps. The fast_hot figure therefore comes from the fast
ring's own clock path (clk_fast against fdtap, both from the ring's supply and bias), which
drifts through the first 60 ns, and not from vloc_det. At slow_cold the tap path settles with
vloc_det over about 10 ns (a 71 mV step). A bleed of l=50 (about 20 uA) with an 8 um follower gave
49.6 ps there, with vloc_det running at 0.875 V, and l=34 (about 30 uA) with a 12 um follower gave
25.7 ps, running at 0.898 V.
