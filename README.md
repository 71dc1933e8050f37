# cuyver

Cuyver is a single-channel Vernier ring-oscillator time-to-digital converter for SKY130. It
digitises a START-to-STOP interval of 0 to 1 ns with a trimmed LSB of 20 ps, from the 1.8 V
logic supply of a gaseous-detector readout chip, from -20 to 85 C. A START edge launches a slow
ring and a STOP edge a fast ring. Each fast cycle gains one LSB (Tslow - Tfast) on the slow ring,
a sense-amplifier flip-flop clocked by the fast ring reads the slow ring's phase, and the
controller counts fast cycles until the fast edge overtakes the slow one. The two rings are one
subcircuit used twice, biased through identical 6-bit current DACs (the fast one tied to code
41), so the LSB is a difference of two matched periods. Each ring, and the two detectors with
the rings' tap drivers, draw on their own lvt source follower from one reference, so that no
ring's edges and no detector decision reach the other ring's period.
Each ring stage is current-steering: its starving source feeds a source-coupled pair, so the
bias current, not the thresholds, sets the period.

```
START -> receiver --en_slow--> +------------------------ cuyver_core ------------------------+
STOP  -> receiver --en_fast--> | slow ring <-- trim DAC (trim[5:0])  <-- IREF               |
             ^ clr             | fast ring <-- trim DAC (code 41)                           |
             |                 | detector (slow taps, fast clock) and mirrored dummy, clr   |
             |                 | level-ups (vloc to vdd): clk_slow, clk_fast, hit           |
             |                 | local supplies: VREF -> poly R, MIM C -> three lvt         |
             |                 |   followers -> vloc_slow, vloc_fast, vloc_det              |
             |                 +------------------------------------------------------------+
             +---- cuyver_ctrl (sky130_fd_sc_hd): ripple counter on clk_fast until hit;
                   test mode counts one ring over a refclk window
```

## Results

Every figure below comes from one whole sign-off run of the schematic (`signoff run
signoff/cuyver.toml`) on the current-steering ring, the pfet-preamp detector and three local
supplies. The whole-converter benches run the controller's synthesised netlist in Icarus through
ngspice's d_cosim, with the interface cells as transistors; the power deck simulates the whole
controller as sky130_fd_sc_hd transistors. The core is drawn and checked by `signoff run
signoff/core.toml` (DRC clean, 41,225 um2, LVS matched against the netlists without their
estimated wire loads, the supply bench met on the extracted core), but the rows below are on
the schematic. The CI log of each landing prints the figures of that commit's own run.

| Row | Limit | typical | slow_cold | fast_hot | Met |
|---|---|---|---|---|---|
| LSB after trim, ps | 18 to 22 | 19.87 | 19.40 | 18.97 | yes, schematic |
| LSB after trim, 10 mismatch samples, ps | 18 to 22 | 19.3 to 21.0 in 7; 45.7 in one; no code in 2 | | | no |
| LSB change 1.71 to 1.98 V, % | 5 | 4.84 | 3.67 to 4.84 over the corners | | yes, schematic |
| LSB change -20 to 85 C, % (stretch row) | 10 | 7.7 to 33.2 over the corners | | | no (stretch) |
| trim step, ps | 3 | | 1.88 | 5.52 | no |
| trim range, ps | 60 | | 48.4 | up to 111 | no |
| fast-ring period, ns | 3 | | 2.39 | | yes, schematic |
| period sensitivity to the ring's bias current (project row) | at least 0.7 | | 0.66 | 1.40 | no |
| test-mode count error, counts | 1 | 0.42 at worst | | | yes, schematic |
| ripple code change, LSB | 1 | 1 at worst | | | yes, schematic |
| skew sigma, 20 samples, ps | 10 | 138.6 (15 samples) | | | no |
| supply power at 2 MS/s, mW | 0.5 | 0.755 | | | no |
| vloc with the rings running, V (project rows) | 0.92 to 1.08 | 0.981 to 1.071 over the corners | | | yes, schematic |
| vloc step at ring start, mV (project row) | 5 | -0.9 to 2.8 over the corners | | | yes, schematic |
| conversion error, LSB | 1.5 | 1.10 | 0.46 | 2.09 | typical and slow_cold, schematic |
| zero-interval code (project row) | 2 to 4 | 1 | overflow | 8 | no |
| detector precharge and decision (project rows) | 1 | met | met | met | yes, schematic |
| detector offset, 10 samples, mV | 15 | -24.6 to 45.7 | | | no |
| INL, DNL, model agreement | 1, 0.5, 1 LSB | | | | not built |

The controller's OpenROAD flow (`make flow`, run as `signoff sim signoff/cuyver.toml flow
--corner typical`) gives a setup slack of -0.225 ns at the slow Liberty and 0.637 ns at the fast
one, a hold slack of 0.052 ns and no router or antenna violations; the setup row is open.

The conversion figure is code_error_lsb: the codes at 0.5 and 0.9 ns less the code at 0.2 ns,
against the interval over the LSB measured at the trimmed code in the same bench. Open rows and
their reasons are listed in `signoff/pending`; design failures are in `doc/notes.rst`, recorded
attempts at rows still missed in `doc/attempts/`, and the reviews in `doc/design_review.rst`.

The controller's logic bench runs the RTL around the real-number model in Icarus, with the
block parameters at typical in `tests/cases/model_typical.args`. It converts intervals from 0 to
code 62 in quarter-LSB steps alone and again at 2 MS/s in a shuffled order, STOP alone, START
alone, intervals past code 63 and intervals from Tslow - 2 LSB to Tslow + 0.3 ns. It resets in
mid-conversion and in test mode, counts ten 200 ns windows of each ring, and switches ring_sel
and test_mode. `signoff sim signoff/cuyver.toml logic --corner typical` gave no failure in 2,410
checks and no unknown output bit, in 11 s of CPU time. The bench has not yet run in a whole
sign-off run.

## Sign-off

The project needs `signoff`, the sign-off command installed on the chip machines (see
`signoff help`). It runs every bench at every corner and holds each figure to the rows of
`signoff/cuyver.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. While a
row is open it stands in `signoff/pending` with its best figure, and the run ends SIGNOFF OPEN.

On a fresh machine of this kind (ngspice, Yosys, Icarus and sky130A under `$PDK_ROOT`), these
two commands build and install what they need:

    make typ      # whole converter at typical: trim search, codes for 0.9, 0.2 and 0.5 ns
    make test     # the project's tests (pytest), after building the controller netlist

Both stop with the name of a missing tool or kit. `make test` installs pytest with pip when it is
missing. `make corners` runs the whole sign-off, `make flow` the controller's OpenROAD flow (with
OpenROAD-flow-scripts under `$FLOW_HOME`). `make tester` counts the fast ring once and the
slow ring at codes 16 and 48 at typical, writes `build/counts.csv` and runs `python -m cuyver.trim`
on it. One count is about 1% of the period over the bench's 200 ns window (the fast ring gave 97
counts in `make tester`), so that code checks the procedure and does not trim the simulated core.
`make layout` draws the core (build/gds/cuyver_core.gds) with `layout/core.py`, and `make lvs`
checks it through `signoff/core.toml`. `make crossings` runs the blocks' shortest benches at the
corners beyond the sign-off three. `make datasheet` writes `doc/datasheet.rst` and its plots
from the last whole run with `doc/datasheet.py`, so `make corners` must have finished first, and
installs matplotlib with pip when it is missing.

![cuyver_core as drawn](doc/cuyver_core_layout.png)

## Layout of the repository

| Folder | Holds |
|---|---|
| spice/ | one block a file: receiver, supply, sink, trim, ring, saff, levelup, core, top level |
| rtl/ | the controller in SystemVerilog and its make fragment |
| flow/ | the Yosys script, the generators of the controller's kit-cell netlist and its d_cosim subcircuit, and the OpenROAD flow's configuration, constraints and scripts |
| benches/ | plain ngspice decks (supply, rings of the drawn core, power, block benches) and the Icarus benches around the model |
| cuyver/ | trim, measurements, the ngspice runner and the command benches |
| signoff/ | the configurations (whole converter, drawn core), the locked limits and the pending list |
| layout/ | the core's layout script and its picture |
| doc/ | design review, design notes, recorded attempts, the layout picture, the datasheet generator |
| tests/ | pytest, test cases and the planted faults |
