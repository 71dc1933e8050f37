# cuyver

Cuyver is a single-channel Vernier ring-oscillator time-to-digital converter for SKY130. It
digitises a START-to-STOP interval of 0 to 1 ns with a trimmed LSB of 20 ps, from the 1.8 V
logic supply of a gaseous-detector readout chip, from -20 to 85 C. A START edge launches a slow
ring and a STOP edge a fast ring. Each fast cycle gains one LSB (Tslow - Tfast) on the slow ring,
a sense-amplifier flip-flop clocked by the fast ring reads the slow ring's phase, and the
controller counts fast cycles until the fast edge overtakes the slow one. The two rings are one
subcircuit used twice, biased through identical current DACs with a 6-bit fine and a 3-bit
coarse code. The slow DAC takes the trim code and the fast DAC a coarse code set by the tester,
which brings the untrimmed period difference of the two rings into the slow code's range. Each
ring, and the two detectors with the rings' tap drivers, draw on their own lvt source follower
from one reference, so that no ring's edges and no detector decision reach the other ring's
period.
Each ring stage is current-steering: its starving source feeds a source-coupled pair, so the
bias current, not the thresholds, sets the period.

```
START -> receiver --en_slow--> +------------------------ cuyver_core ------------------------+
STOP  -> receiver --en_fast--> | slow ring <-- trim DAC (trim[5:0])  <-- IREF               |
             ^ clr             | fast ring <-- trim DAC (trim_fast[2:0], coarse)            |
             |                 | detector (slow taps, fast clock) and mirrored dummy, clr   |
             |                 | level-ups (vloc to vdd): clk_slow, clk_fast, hit           |
             |                 | local supplies: VREF -> poly R, MIM C -> three lvt         |
             |                 |   followers -> vloc_slow, vloc_fast, vloc_det              |
             |                 +------------------------------------------------------------+
             +---- cuyver_ctrl (sky130_fd_sc_hd): ripple counter on clk_fast until hit;
                   test mode counts one ring over a refclk window
```

| Port | Dir | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.71 to 1.98 V), shared with the readout chip's logic |
| vref | in | follower gate reference, 1.605 V, high impedance |
| iref | in | bias current into a diode, 10 uA |
| start, stop | in | a rising edge starts the slow (start) or the fast (stop) ring |
| refclk | in | readout and re-arm clock (50 MHz), window clock in test mode |
| rst_n | in | asynchronous reset, low |
| test_mode, ring_sel | in | test mode, and the ring it counts (0 fast, 1 slow) |
| trim[5:0] | in | slow-ring trim code |
| trim_fast[2:0] | in | fast-ring coarse code |
| code[16:0] | out | conversion code (0 to 63) or test-mode count |
| valid | out | high for one refclk cycle when code is new |
| overflow | out | no stop condition by code 63, a STOP or a START alone, or a test count past 2^17 - 1 |

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every row with its figure at each
corner, the model's transfer and linearity, the jitter estimate, the trim procedure, the wait after
power-up and the plots. It is written by `make datasheet` from the whole sign-off run of commit
fc6f46c (`signoff run signoff/cuyver.toml` in `.ci/run` on a clean clone, 2026-12-24, SIGNOFF
OPEN), and the table below comes from the same run. Every circuit figure is on the schematic: the
core is drawn and checked by `signoff run signoff/core.toml` (DRC clean, 41,225 um2, LVS matched
against the netlists without their estimated wire loads), but `signoff/cuyver.toml` does not yet
simulate the extracted core. The whole-converter benches run the controller's synthesised netlist
in Icarus through ngspice's d_cosim, with the interface cells as transistors, and the power deck
simulates the controller as sky130_fd_sc_hd transistors. The CI log of each landing prints the
figures of that commit's own run.

| Row | Limit | typical | slow_cold | fast_hot | Met |
|---|---|---|---|---|---|
| LSB after trim, ps | 18 to 22 | 19.60 | 20.71 | 19.98 | yes, schematic |
| LSB after trim, 10 mismatch samples, ps | 18 to 22 | 18.81 to 21.05 | | | yes, schematic |
| LSB change 1.71 to 1.98 V, % | 5 | 1.85 | 3.93 | 2.00 | yes, schematic |
| LSB change -20 to 85 C, % (stretch row) | 10 | 32.7 | 16.7 | 117 | no (stretch) |
| trim step, ps | 3 | 2.52 | 2.41 | 1.96 | yes, schematic |
| trim range, ps | 60 | 65.4 | 62.8 | 43.2 | no |
| slow DAC carry step, 10 mismatch samples, ps (project row) | 3 | 2.27 to 3.11 | | | no |
| fast-ring period, ns | 3 | 2.37 | 2.91 | 1.84 | yes, schematic |
| period sensitivity to the ring's bias current (project row) | 0.7 to 1.15 | 0.95 | 0.77 | 0.81 | yes, schematic |
| test-mode count error, counts | 1 | 0.86 | 0.39 | 0.50 | yes, schematic |
| ripple code change, LSB | 1 | 1 | 1 | 1 | yes, schematic |
| skew sigma, 20 samples, ps | 10 | 55.2 | | | no |
| supply power at 2 MS/s, mW | 0.5 | 0.600 | | | no |
| vloc step at ring start, mV (project row) | 5 | 0.75 | -0.40 | -6.75 | no |
| wait after power-up, us (project row) | 60 | 52.9 | 57.9 | 48.6 | yes, schematic |
| conversion error, LSB | 1.5 | 1.28 | 1.79 | 1.96 | typical only, schematic |
| zero-interval code (project row) | 2 to 4 | 3 | 7 | 1 | no |
| detector aperture, ps (project row) | 90 to 120 | 91.5 | 189.5 | 54.7 | no |
| detector offset, 10 samples, mV | 15 | -23.2 to 53.3 | | | no |
| INL, LSB | 1 | 0 | 0 | 0 | yes, model |
| DNL, LSB | 0.5 | 0 | 0 | 0 | yes, model |
| model against transistors at 0.5 ns, LSB | 1 | 0 (code 29 in both) | | | yes, model and schematic |
| code at a code edge against the model, LSB (project row) | 1 | | 1 | | yes, model and schematic |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | yes, RTL in Icarus |
| controller setup and hold slack, ns; router violations | 0, 0; 0 | 0.058, 0.051; 0 | | | yes, routed controller |

The conversion figure is code_error_lsb: the codes at 0.5 and 0.9 ns less the code at 0.2 ns,
against the interval over the LSB measured at the trimmed code in the same bench. The test-mode
count error is the larger of the two rings' (ring_sel 0 and 1). The detector's precharge and
decision rows (1.018 at fast_hot and 1.020 at slow_cold, against 1) are missed too; the datasheet
lists every row. Open rows and their reasons are listed in `signoff/pending`; design failures are
in `doc/notes.rst`, recorded attempts at rows still missed in `doc/attempts/`, and the reviews in
`doc/design_review.rst`.

## Model

model/ holds a real-number SystemVerilog model of the receivers, rings, detector and local
supplies around the controller's RTL (cuyver_model). Each ring is a phase that advances one
settled period a cycle from its measured first edges, slowed or sped by its supply's step at ring
start. The detector reads the slow taps' difference an aperture after the fast detector clock
falls and reads "lags" above its offset. The model bench (`python3 -m cuyver.bench_model`, bench
`model`) takes every parameter from block simulations at its corner in the same run: the trim
search, a run of the receivers and core for the first edges, periods, tap window and decision
time, a bisection of the interval at which the core's deciding read turns, a load step and a vref
step on the ring supplies, and the detector bench's offset. It then sweeps the model from 0 to
1.5 ns at 20 points a LSB, prints inl_lsb and dnl_lsb over 0 to 1 ns, writes the transfer for
the datasheet, and prints an accumulated-jitter estimate scaled from one ring stage's .noise
(figures named jitter_estimate_*). The agreement bench converts 0.5 ns in the model and in the
whole converter, and the code_edge bench does so at slow_cold at the interval of a code edge.

The controller's logic bench (`benches/logic_tb.sv`, bench `logic`) runs the RTL around the model
in Icarus with the block parameters at typical in `tests/cases/model_typical.args`. It converts
intervals from 0 to code 62 in quarter-LSB steps alone and again at 2 MS/s in a shuffled order,
STOP alone, START alone, intervals past code 63 and intervals from Tslow - 2 LSB to Tslow + 0.3 ns.
It resets in mid-conversion and in test mode, counts ten 200 ns windows of each ring, and switches
ring_sel and test_mode, and it fails on any unknown output after reset. The controller goes
through the kit's stock OpenROAD flow with `make flow` (bench `flow`).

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
OpenROAD-flow-scripts under `$FLOW_HOME`). `make tester` counts the fast ring at coarse codes 3
and 5 and the slow ring at codes 16 and 48 at typical, writes `build/counts.csv` and runs
`python -m cuyver.trim` on it, which prints the coarse code and then the slow code. One count is
about 1% of the period over the bench's 200 ns window, so that code checks the procedure and does
not trim the simulated core.
`make layout` draws the core (build/gds/cuyver_core.gds) with `layout/core.py`, and `make lvs`
checks it through `signoff/core.toml`. `make crossings` runs the blocks' shortest benches at the
corners beyond the sign-off three, and the trim bench at ss, -20 C and 1.71 V with low passives,
where the fast ring runs 3.06 ns (listed in `signoff/pending`). `make datasheet` writes
`doc/datasheet.rst` and its plots from the last whole run with `doc/datasheet.py`, so `make
corners` must have finished first, and installs matplotlib with pip when it is missing.

![cuyver_core as drawn](doc/cuyver_core_layout.png)

## Layout of the repository

| Folder | Holds |
|---|---|
| spice/ | one block a file: receiver, supply, sink, trim, ring, saff, levelup, core, top level |
| rtl/ | the controller in SystemVerilog and its make fragment |
| model/ | the real-number model of the analog blocks around the controller |
| flow/ | the Yosys script, the generators of the controller's kit-cell netlist and its d_cosim subcircuit, and the OpenROAD flow's configuration, constraints and scripts |
| benches/ | plain ngspice decks (supply, rings of the drawn core, power, block benches) and the Icarus benches around the model |
| cuyver/ | trim, measurements, the ngspice and Icarus runners, the model's block parameters and the command benches |
| signoff/ | the configurations (whole converter, drawn core), the locked limits and the pending list |
| layout/ | the core's layout script and its picture |
| doc/ | datasheet and its generator and plots, design review, design notes, recorded attempts, the layout picture |
| tests/ | pytest, test cases and the planted faults |
