# Fast-ring period at ss, -20 C, 1.71 V with low passives, attempt 2: a longer steering resistor

## Change

xrs from l=20 to l=24 (spice/cuyver_ring.sp, in a copy), which lowers vst by a larger share of
vloc and a larger drop of xnk's current, so that the steering devices take less of each stage's
current at every corner.

## Command

As in attempt 1: `signoff sim probe.toml ring --corner CORNER --out build/att_CORNER` in a
worktree of commit 08fc407; schematic, one ngspice thread a run.

## Figures (schematic, ring bench, mid code)

| Corner | Tfast before, ns | S before | S*T before, ns | Tfast after, ns | S after | S*T after, ns |
|---|---|---|---|---|---|---|
| typical | 2.375 | 0.949 | 2.254 | 2.247 | 0.874 | 1.964 |
| slow_cold | 2.910 | 0.770 | 2.242 | 2.765 | 0.740 | 2.045 |
| fast_hot | 1.845 | 0.805 | 1.485 | 1.731 | 0.679 | 1.176 |
| ss_cold_low_passives | 3.069 | 0.777 | 2.385 | 2.907 | 0.746 | 2.169 |

## Result

Failed and not kept. The fast ring meets 3 ns at the crossing, but ring_sensitivity falls to
0.68 at fast_hot, under its 0.7 where it holds now, and S*T there falls by 21%. The trim range
scales with S*T, so the range at fast_hot, already missed at 43.2 ps, would fall to about 34 ps,
worse by more than a tenth. A length between 20 and 24, not run, would trade the same way:
interpolated halfway, S*T at fast_hot falls by about a tenth while the crossing comes only just
under 3 ns.
