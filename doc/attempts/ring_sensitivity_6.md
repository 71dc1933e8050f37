# Ring sensitivity, attempt 6: longer steering device

## Change

As attempt 5, with the steering devices at w=1 l=0.3 in place of w=0.8 l=0.18. The longer
device needs less VGS (reverse short-channel effect), so the source drains sit higher and the
sources leave triode at slow_cold.

## Command

`signoff sim signoff/cuyver.toml ring --corner slow_cold`, schematic, on a copy of the
worktree under build/.

## Figures (schematic)

| Corner | S | Tfast (ns) |
|---|---|---|
| slow_cold | 0.754 | 3.07 |

## Result

S meets its row at slow_cold, but the period is over the 3 ns of fast_period there, and own
decks of the ring alone (ideal supplies) showed the same device with more source current
bringing slow_cold to 2.83 ns at S of 0.73 and fast_hot to 1.62 ns, a spread of S times T of
1.7 to 1. The device of attempt 5 was kept.
