# hosramp

hosramp is a column-parallel 10-bit single-slope ADC with digital CDS for an automotive CMOS image sensor,
in IHP SG13G2. Each column holds a comparator core and an up/down counter, and the ramp generator, its
buffer, the bias and the sequencer are shared by 256 columns. The comparator input is charge-summed: the
pixel line and the ramp couple through two equal MIM capacitors onto one node, so every decision happens at
the auto-zero voltage, the comparator's offset and delay cancel in CDS, and the column fixed pattern rests on
a capacitor ratio. Analog blocks are sg13_hv MOS on 3.3 V, the logic runs from 1.2 V, and the design holds
from -40 C to 105 C. There are two input ranges, 1.0 V and 0.5 V full scale, and the output is an 11-bit
signed CDS code per row, clamped at 1023.

```
 iref 2 uA -> bias_gen --vbr, vbrc (filtered)------------+------------------+
                     \--vbp, vbpc (decoupled, to columns)  |                  |
                                                           |                  |
 logic (d_cosim) -> ls_up x5 --rng, en, rst--> ramp_gen --vrc--> ramp_buf --ramp--> 256 columns
        ^                  \--az, azb (to every column)                      |
        |                                                                   C2
        |      column line (pix) ---------------------------------- C1 ----INP--+
        |                                                                 |     |
        |                                  C3 to vss_quiet -------INN  comp_pre -> comp_cs -> ls_down --cmp--+
        +-----------------------------------------------------------------------------------------------------+
```

To integrate the column, start from the datasheet, [doc/datasheet.rst](doc/datasheet.rst): pins, row
timing, operating conditions, the electrical characteristics at each corner, power and layout. The design is
described in [doc/architecture.rst](doc/architecture.rst), the review of the plan and of the
first cut in [doc/design_review.rst](doc/design_review.rst), the failures met while designing in
[doc/design_notes.rst](doc/design_notes.rst), and the runs at the corner crossings in
[doc/crossings.rst](doc/crossings.rst).

## Getting started

After cloning, with the tools listed under Building and testing on the machine:

    make signoff     # builds everything and runs signoff run on every configuration in signoff/
    make test        # measurement tests, mutants of their guards, Icarus tests and a cosimulation smoke test

## Results

The figures below were made by the run of `.ci/run` on commit c009c0d, in a fresh clone with an empty HOME,
whose circuits, benches, layout and logic are those of this tree. col_core (the comparator, its switches
and C1, C2 and C3, and ls_down) is drawn, and every bench that holds it simulates its extracted netlist
(capacitance only). bias_gen, ramp_gen, ramp_buf and ls_up are not drawn and run from their schematics, so
signoff words every row whose bench holds them as met "on the schematic". The view column says what each row
ran on. The whole-circuit rows run every analog block as transistors with the logic in d_cosim, on the
floorplan's rails. The comparator noise is an estimate from `.noise` at the decision point, because ngspice
has no periodic noise analysis.

| row | limit | tt | slow_cold | fast_hot | view |
|---|---|---|---|---|---|
| code_error_40mV (LSB) | -2 to 2 | 0.08 | 0.54 | 0.33 | whole circuit, col_core extracted |
| code_error_80mV (LSB) | -2 to 2 | 0.71 | 0.50 | 0.03 | whole circuit, col_core extracted |
| reset_crossing_inside (codes) | at least 1 | 50.5 | 48.4 | 52.4 | whole circuit, col_core extracted |
| code_error_full_range, 1.0 V range, 120 mV (LSB) | -2 to 2 | 1.00 | | | whole circuit, col_core extracted |
| column_fpn, 30 seeds (LSB rms) | at most 0.5 | | 0.325 | 0.321 | col_core extracted |
| column_fpn_half_range, stretch (LSB rms) | at most 0.5 | | 0.312 | 0.316 | col_core extracted |
| ramp_inl (mV) | at most 1 | 0.028 | 0.006 | 0.075 | schematic |
| range_ratio, 30 seeds, least to greatest | 1.98 to 2.02 | 1.9945 to 2.0018 | 1.9940 to 2.0024 | 1.9950 to 2.0013 | schematic |
| comparator_noise, 27 C and 105 C (mV rms) | at most 0.5 | 0.165, 0.194 | | | col_core extracted |
| column_power (uW) | at most 100 | 20.4 | | | col_core extracted |
| autozero_loop_stability (deg) | at least 60 | 95.2 | 95.2 | 95.2 | col_core extracted |
| first_stage_gain, own row (dB) | at least 12.04 | 24.0 | 24.9 | 23.4 | col_core extracted |
| comparator_hysteresis, own row (mV) | -0.25 to 0.25 | 0.035 | 0.046 | 0.054 | col_core extracted |
| rail_bounce, own row (mV) | at most 8 | 2.7 | 1.7 | 3.6 | whole circuit, col_core extracted |
| dark_pixel_early_crossing, own row (LSB) | -0.5 to 0.5 | 0 | | | RTL in Icarus |
| model_agreement, logic_bench, logic_reset, flow rows | | not built | | | |

autozero_loop_stability and first_stage_gain are the rows of `signoff/col_core.toml`, which also passed drc
(the kit's KLayout deck, no violation), lvs (44 devices and 11 ports) and pex, and caught its three planted
faults. That run ended in SIGNOFF PASS. hosramp's autozero_loop_stability row read the same figures.

In the same run the code bench printed, for the 80 mV row, a reset flip at code 48.5 (tt), 46.4 (slow_cold)
and 50.4 (fast_hot), with 44.8, 32.7 and 59.2 codes left in the 256-code signal window, and the ramp's kick
at the aggregate column's flip was at most 0.45 LSB. The first row of a run reads N_reset 4 to 21 codes
higher than the second (59.2 at tt, 71.4 at fast_hot), because it starts from the operating point and the
bias has not settled (see below). The measured LSB of every row lay inside its range's band (0.487 and
0.975 mV at tt).

### Linear input range

A row converts while its signal flip falls inside the 1024-code window, so the top of the range is
(1024 - N_reset) LSB, and the LSB follows the MIM corner. `make linear-range` on commit 5665a67 converted a
swing just inside and one just beyond that top at each corner, on the whole circuit with col_core extracted
and the product's window, and every bracket held (`runs/linear_range.md`).

| range | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0.5 V | 0 to 474 mV | 0 to 430 mV | 0 to 528 mV |
| 1.0 V | 0 to 952 mV | 0 to 863 mV | 0 to 1061 mV |

A swing beyond the top reads 1023. A 1.0 V swing therefore reads 1023 at tt and slow_cold.

### Floorplan and rails

col_core is 24 um wide and 441.8 um tall (10,603 um2), so 256 columns tile into a row 6.144 mm long. The
supplies are TopMetal2 straps across the pitch that join their neighbours' by abutment: vdd and vss 20 um
wide, vddl and vss_quiet 10 um wide. At 0.011 ohm/sq, fed from both ends, the benches give the columns'
vdd and vss 0.845 ohm each and vddl and vss_quiet 1.69 ohm each (`benches/rails.spice`), shared by the
column under test and the aggregate of the other 255 columns. The ramp path and the logic have their own
supplies and grounds of 0.5 ohm each, and the logic's ground meets vss only at the pad.

### Power-up

The ramp leg's filter in bias_gen settles slowly: from power-up the ramp current comes within 1e-4 of its
final value after 244 us (tt), 348 us (slow_cold) and 161 us (fast_hot) (`make bias-settle`, schematic).
Rows converted in the first 0.35 ms, about 21 rows, are not valid.

### What is open

What is not built yet stands in `signoff/pending`, which CI prints: the column model and its agreement row
(and the model figure that the ramp buffer's n-well fault must also move), the logic bench and reset test
with the counter's planted fault, and the OpenROAD flow. hosramp's run therefore ends in SIGNOFF OPEN. No
figure of a built part is unmet in CI. Outside CI, the code bench at four times the floorplan's rails
(`make crossings`) meets the code rows but reads a rail bounce of 10.2 mV against the 8 mV that the row
rail_bounce budgets for the floorplan's rails, and that miss is listed there too.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block |
| `rtl/` | sequencer, counter, their top and the d_cosim wrapper (SystemVerilog) |
| `model/` | the real-number SystemVerilog column model around the RTL, and its testbenches |
| `flow/` | the logic's configuration, constraints and script for the stock OpenROAD flow |
| `benches/` | ngspice testbenches, the bench pixel, the logic interface and the aggregate column's generator |
| `meas/` | Python measurement code that the benches run as post scripts |
| `tests/` | Python tests of the measurement code, the Icarus tests of the logic and a cosimulation smoke test |
| `layout/` | the script that draws col_core with the kit's PCells, and the one that renders its picture |
| `runs/` | configurations and scripts of the runs outside CI (crossings, linear range, bias settling) and their records |
| `signoff/` | the locked limits, the project's configurations and the pending list |
| `doc/` | datasheet, design description, review, notes, crossings, plots and the datasheet's table generator |

## Building and testing

The tools are those of the machine: ngspice 45 with d_cosim and Icarus (ivlng), Icarus Verilog 13, Python 3
with NumPy and pytest, KLayout's Python module in `$PYTHON_EXE`, GNU make, the IHP SG13G2 kit under
`PDK_ROOT`, and OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD, Yosys and KLayout on the PATH.
`make all` builds the two d_cosim images of the logic (`build/rtl/hosramp_w1024.vvp` and
`hosramp_w256.vvp`) and the Icarus images of the column model, draws col_core (`build/gds/col_core.gds`) with the kit's PCells, extracts it with
`signoff extract` and widens the extracted netlist into the aggregate column of the whole-circuit benches.
The test command is

    make test

which runs the measurement tests (pytest), the mutants of the measurement code's guards
(`tests/mutants/`, each of which must make pytest fail), the Icarus tests of the logic
(`tests/rtl/run_rtl.py`, closing on `N passed, M failed`), the mutants of the RTL that those tests must
catch (`tests/rtl/mutants/`) and a one-row cosimulation smoke test of the logic in ngspice. The logic's
self-checking bench around the column model and its reset test run as the `logic` bench of
`signoff/hosramp.toml` (`make logic-bench` runs them alone), and the stock OpenROAD flow as its `flow`
bench (`make flow`).

Runs too long for CI are make targets, and their records are committed:

| target | what it runs | record |
|---|---|---|
| `make crossings` | each block's short benches and the code bench at the corner crossings | `runs/crossings.csv`, `doc/crossings_results.rst` |
| `make linear-range` | the whole circuit with the 1024-code window near the top of each range | `runs/linear_range.md` |
| `make bias-settle` | bias and ramp current from power-up | the bias_gen comment, `doc/architecture.rst` |
| `make layout-png` | the picture of the layout | `doc/col_core_layout.png` |

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it. It runs the benches at the corners and
samples of the locked limits files and holds every figure to the specification. For the drawn core it also
runs the kit's DRC, LVS and extraction. Only a run whose last line is SIGNOFF PASS is signed off. A run that
ends in SIGNOFF OPEN has every failing item on the pending list, `signoff/pending`, which CI prints. There
are two configurations: `signoff/col_core.toml` (kind analog, the drawn core alone) and
`signoff/hosramp.toml` (kind models, every row of the specification). `.ci/run` installs what it uses,
builds everything, runs `make test` and then `make signoff`.

## Run time

One run at one corner, ngspice on one thread (`set num_threads=1`), from the start and end times of its run
folder in the CI run on c009c0d, with other runs beside it on the 8 cores. These are wall times of
single-threaded runs, so they bound each run's CPU time from above. The plan's targets stand beside them.

| bench | run time | plan's target |
|---|---|---|
| code (tt, slow_cold, fast_hot) | 330 s, 501 s, 336 s | 5 min, missed at slow_cold |
| code_fs1 (tt) | 163 s | 3 min |
| fpn (one seed, slow_cold) | 2.0 s | 45 s |
| fpn_half (one seed, slow_cold) | 1.7 s | 45 s |
| ramp_inl (tt) | 1.1 s | 1 min |
| ramp_ratio (one seed, tt) | 0.6 s | 20 s |
| noise (tt, 27 C) | 4.8 s | 30 s |
| power (tt) | 1.6 s | 1 min |
| stab_az (tt) | 0.4 s | 30 s |
| hyst (tt) | 3.4 s | 30 s |

Most of a whole-circuit run goes into evaluating the transistor models at about 42 timepoints per clock
period, set by the 200 ps clock edges, and XSPICE forces trtol to 1 whenever a d_cosim device is present
(see doc/design_notes.rst).

The whole of `.ci/run` took 9 minutes on 8 cores, in a fresh clone with an empty HOME.
