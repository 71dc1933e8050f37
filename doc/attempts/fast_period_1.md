# Fast-ring period at ss, -20 C, 1.71 V with low passives, attempt 1: more of the steering drop from the divider

## Change

vst sits under vloc by the divider's share (xrs over xrs plus xrd) plus the drop of xnk's
current, a copy of the ring current, across the poly resistors. Only that second part follows
the resistors' corner, so it was cut to about half and the divider's share raised to keep the
whole drop near its old value: xrs from l=20 to l=34, xrd from l=475 to l=461, xnk from w=3.5 to
w=1.05 (spice/cuyver_ring.sp, in a copy).

## Command

`signoff sim probe.toml ring --corner CORNER --out build/att_CORNER` in a worktree of commit
08fc407, where probe.toml includes signoff/cuyver.toml and adds ss_cold_low_passives (ss, 1.71
V, -20 C, resistors and capacitors low); schematic, one ngspice thread a run.

## Figures (schematic, ring bench, mid code)

| Corner | Tfast before, ns | S before | Tfast after, ns | S after |
|---|---|---|---|---|
| typical | 2.375 | 0.949 | 2.428 | 0.870 |
| slow_cold | 2.910 | 0.770 | 3.011 | 0.685 |
| fast_hot | 1.845 | 0.805 | 1.850 | 0.694 |
| ss_cold_low_passives | 3.069 | 0.777 | 3.079 | 0.679 |

## Result

Failed and not kept. The period here moved from 5.5% over slow_cold's to 2.3%, so the resistors'
share fell as intended, but the whole drop came out smaller than estimated and every corner ran
slower: slow_cold itself went over 3 ns, and ring_sensitivity fell under 0.7 at slow_cold and
fast_hot, where it holds now.
