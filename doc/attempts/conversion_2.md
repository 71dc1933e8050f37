# Conversion error, attempt 2: one follower for each ring

## Change

With both rings on one follower, the difference of the periods was 13.2 ps when the rings
started 0.9 ns apart and 15.8 ps when they started together (own decks of the core alone,
typical, trim code 34), and 14.4 to 14.8 ps for both with an ideal supply for each ring. Each
ring now has its own follower, gate filter and decoupling; the detector draws on the fast
ring's follower and the dummy detector on the slow ring's.

## Command

`signoff sim signoff/cuyver.toml conversion --corner C`, schematic.

## Figures (schematic)

| Corner | codes at 0.2, 0.5, 0.9 ns | LSB, ps | code error, LSB |
|---|---|---|---|
| typical | 21, 37, 56 | 19.85 | 0.89 |
| fast_hot | 12, 24, 41 | 19.32 | 7.22 |

## Result

Met at typical. At fast_hot the codes rise by about 24 ps each against a trimmed 19.3 ps: with
the fast ring lagging, as in a conversion, the difference of the periods was about 24 ps, and
with it leading, as in the trim search, about 20 ps. Each detector's current, and its kickback
on the other ring's taps, changed with its decision and fell on a ring's supply (attempt 3).
