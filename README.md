# cuyver

Cuyver is a single-channel Vernier ring-oscillator time-to-digital converter for SKY130. It
digitises a START-to-STOP interval of 0 to 1 ns with a trimmed LSB of 20 ps, from the 1.8 V
logic supply of a gaseous-detector readout chip, from -20 to 85 C. A START edge launches a slow
ring and a STOP edge a fast ring. Each fast cycle gains one LSB (Tslow - Tfast) on the slow ring,
a sense-amplifier flip-flop clocked by the fast ring reads the slow ring's phase, and the
controller counts fast cycles until the fast edge overtakes the slow one. The two rings are one
subcircuit used twice, biased through identical 6-bit current DACs (the fast one tied to code
43) and fed from one lvt source follower, so the LSB is a difference of two matched periods.

```
START -> receiver --en_slow--> +------------------------ cuyver_core ------------------------+
STOP  -> receiver --en_fast--> | slow ring <-- trim DAC (trim[5:0])  <-- IREF               |
             ^ clr             | fast ring <-- trim DAC (code 43)                           |
             |                 | detector (slow taps, fast clock) and mirrored dummy, clr   |
             |                 | level-ups (vloc to vdd): clk_slow, clk_fast, hit           |
             |                 | local supply: VREF -> poly R, MIM C -> lvt follower -> vloc|
             |                 +------------------------------------------------------------+
             +---- cuyver_ctrl (sky130_fd_sc_hd): ripple counter on clk_fast until hit;
                   test mode counts one ring over a refclk window
```

## Results

Every figure below comes from ngspice runs of the schematic (no layout is drawn yet), in the
whole sign-off run (`signoff run signoff/cuyver.toml`) of the first circuit, made while the
whole-converter benches still simulated the controller as sky130_fd_sc_hd transistors. The CI
log of each landing prints the figures of that commit's own run.

The whole-converter benches (conversion, ripple, range, tester) now run the controller's
synthesised netlist in Icarus through ngspice's d_cosim, with the kit's Verilog cell models.
The analog blocks still see kit cells as transistors: copies of the cells that clk_fast,
clk_slow and hit drive in the netlist load those nets, and clr comes through a kit buffer.
The power deck keeps the whole controller as transistors, so that its power is real.

| Row | Limit | typical | slow_cold | fast_hot | Met |
|---|---|---|---|---|---|
| LSB after trim, ps | 18 to 22 | 19.5 | 19.1 | 20.4 | yes, schematic |
| LSB after trim, 10 mismatch samples, ps | 18 to 22 | 18.9 to 20.6 | | | yes, schematic |
| LSB change 1.71 to 1.98 V, % | 5 | 1.5 | 3.4 | 6.6 | no |
| LSB change -20 to 85 C, % (stretch row) | 10 | 7.0 | 15.4 | 7.2 | no |
| trim step, ps | 3 | 2.79 | 3.17 | 3.39 | no |
| trim range, ps | 60 | 47 | 53 | 47 | no |
| fast-ring period, ns | 3 | 1.86 | 2.69 | 1.45 | yes |
| test-mode count error, counts | 1 | 0.46 | 0.89 | 0.19 | yes |
| skew sigma, 20 samples, ps | 10 | 24.6 | | | no |
| supply power at 2 MS/s, mW | 0.5 | 0.434 | | | yes |
| conversion error, LSB | 1.5 | 1.16 | 36.6 (all overflow) | 34.4 (all overflow) | typical only |
| ripple code change, LSB | 1 | 0 | 0 (both overflow) | 0 (both overflow) | typical only |
| INL, DNL, model agreement | 1, 0.5, 1 LSB | | | | not built |

The conversion figure is code_error_lsb: the codes at 0.5 and 0.9 ns less the code at 0.2 ns,
against the interval over the LSB measured at the trimmed code in the same bench. Open rows and
their reasons are listed in `signoff/pending`; design failures met so far are in
`doc/notes.rst`, and the review of the plan in `doc/design_review.rst`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the chip machines (see
`signoff help`). It runs every bench at every corner and holds each figure to the rows of
`signoff/cuyver.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. While a
row is open it stands in `signoff/pending` with its best figure, and the run ends SIGNOFF OPEN.

On a fresh machine of this kind (ngspice, Yosys, Icarus and sky130A under `$PDK_ROOT`):

    python3 -m pip install pytest
    make typ      # whole converter at typical: trim search, codes for 0.9, 0.2 and 0.5 ns
    make test     # the project's tests (pytest), after building the controller netlist

`make corners` runs the whole sign-off, `make tester` the test-mode counts followed by
`python -m cuyver.trim`. `make layout`, `make lvs` and `make datasheet` stop with the pending
item that they wait for.

## Layout of the repository

| Folder | Holds |
|---|---|
| spice/ | one block a file: receiver, supply, trim, ring, saff, levelup, core, top level |
| rtl/ | the controller in SystemVerilog and its make fragment |
| flow/ | the Yosys script, the generator of the controller's kit-cell netlist and that of its d_cosim subcircuit |
| benches/ | plain ngspice decks: supply, power, block benches |
| cuyver/ | trim, measurements, the ngspice runner and the command benches |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design notes |
| tests/ | pytest, test cases and the planted fault |
