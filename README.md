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
        |                                          C3 to vss -------INN  comp_pre -> comp_cs -> ls_down --cmp--+
        +-----------------------------------------------------------------------------------------------------+
```

The design is described in [doc/architecture.rst](doc/architecture.rst), the review of the plan in
[doc/design_review.rst](doc/design_review.rst), and the failures met while designing in
[doc/design_notes.rst](doc/design_notes.rst).

## Results

All figures below come from the schematic (no block is drawn yet) and were made by the run of
`signoff run signoff/hosramp.toml` inside `.ci/run` on commit a4c46d6, whose circuits, benches and logic are
those of this tree. The whole-circuit rows run every analog block as transistors with the logic in d_cosim.
The comparator noise is an estimate from `.noise` at the decision point, because ngspice has no periodic noise
analysis.

| row | limit | tt | slow_cold | fast_hot | view |
|---|---|---|---|---|---|
| code_error_40mV (LSB) | -2 to 2 | -0.31 | 0.24 | -0.21 | schematic |
| code_error_80mV (LSB) | -2 to 2 | 0.42 | 0.25 | 0.67 | schematic |
| reset_crossing_inside (codes) | at least 1 | 42.4 | 41.4 | 43.6 | schematic |
| code_error_full_range, 1.0 V range, 120 mV (LSB) | -2 to 2 | 0.62 | | | schematic |
| column_fpn, 30 seeds (LSB rms) | at most 0.5 | | 0.236 | 0.237 | schematic, the row asks for extracted |
| column_fpn_half_range, stretch (LSB rms) | at most 0.5 | | 0.247 | 0.243 | schematic |
| ramp_inl (mV) | at most 1 | 0.028 | 0.006 | 0.075 | schematic |
| range_ratio, 30 seeds, least to greatest | 1.98 to 2.02 | 1.9945 to 2.0018 | 1.9940 to 2.0024 | 1.9950 to 2.0013 | schematic |
| comparator_noise, 27 C and 105 C (mV rms) | at most 0.5 | 0.170, 0.200 | | | schematic, the row asks for extracted |
| column_power (uW) | at most 100 | 20.4 | | | schematic, the row asks for extracted |
| autozero_loop_stability (deg) | at least 60 | 95.5 | 95.5 | 95.4 | schematic |
| comparator_hysteresis, own row (mV) | -0.25 to 0.25 | 0.015 | 0.035 | 0.025 | schematic |
| dark_pixel_early_crossing, own row (LSB) | -0.5 to 0.5 | 0 | | | RTL in Icarus |
| model_agreement, logic_bench, logic_reset, flow rows | | not built | | | |

The code bench also prints the reset flip of each row, the codes left in the signal window and the ramp's
kick at the aggregate column's flip. In the same run the 80 mV row flipped at reset code 42.4 (tt), 41.4
(slow_cold) and 43.6 (fast_hot) and left 53, 40 and 68 codes of the 256-code window, and the kick was at
most 0.049 LSB. The first row of a run reads N_reset 4 to 21 codes higher than the second (53.0 at tt,
64.4 at fast_hot), because it starts from the operating point.

What is not built yet stands in `signoff/pending`: the column model and its agreement row, the logic bench
and reset test, the OpenROAD flow, the layout of col_core (so column_fpn, comparator_noise and column_power
are judged on the schematic), and the four planted faults. The run ends in SIGNOFF OPEN.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block |
| `rtl/` | sequencer, counter, their top and the d_cosim wrapper (SystemVerilog) |
| `benches/` | ngspice testbenches, the bench pixel, the logic interface and the aggregate column's generator |
| `meas/` | Python measurement code that the benches run as post scripts |
| `tests/` | Python tests of the measurement code, the Icarus tests of the logic and a cosimulation smoke test |
| `layout/` | the script that draws col_core with the kit's PCells, and the one that renders its picture |
| `signoff/` | the locked limits, the project's configurations and the pending list |

## Building and testing

The tools are those of the machine: ngspice 45 with d_cosim and Icarus (ivlng), Icarus Verilog 13, Python 3
with NumPy and pytest, GNU make, and the IHP SG13G2 kit under `PDK_ROOT`. `make all` builds the two d_cosim
images of the logic (`build/rtl/hosramp_w1024.vvp` and `hosramp_w256.vvp`) and the aggregate column of the
whole-circuit benches, and draws col_core (`build/gds/col_core.gds`) with the kit's PCells in the klayout
module of `$PYTHON_EXE`. `make layout-png` renders `doc/col_core_layout.png` from it. The test command is

    make test

which runs the measurement tests (pytest), the Icarus tests of the logic (`tests/rtl/run_rtl.py`, closing on
`N passed, M failed`) and a one-row cosimulation smoke test of the logic in ngspice.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it. It runs the benches at the corners and
samples of the locked limits file and holds every figure to the specification. Only a run whose last line is
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing item on the pending list,
`signoff/pending`, which CI prints. `.ci/run` installs what it uses, builds everything, runs `make test` and
then `signoff run` on each configuration in `signoff/`.

## CPU time

One run at one corner, ngspice on one thread (`set num_threads=1`), timed by re-running the decks of the CI run
on commit 3ceddd3 on this machine. The estimated wire loads added since are a few capacitors a block. The plan's targets stand beside them.

| bench | CPU time | plan's target |
|---|---|---|
| code (tt) | 644 s | 5 min, missed |
| code_fs1 (tt) | 328 s | 3 min, missed |
| fpn (one seed, slow_cold) | 1.9 s | 45 s |
| fpn_half (one seed, slow_cold) | 1.9 s | 45 s |
| ramp_inl (tt) | 2.8 s | 1 min |
| ramp_ratio (one seed, tt) | 1.0 s | 20 s |
| noise (tt, 27 C) | 0.5 s | 30 s |
| power (tt) | 2.7 s | 1 min |
| stab_az (tt) | 0.6 s | 30 s |
| hyst (tt) | 4.3 s | 30 s |

The whole-circuit benches miss their targets by about a factor of two. Most of the time goes into evaluating
the transistor models at about 42 timepoints per clock period, set by the 200 ps clock edges, and XSPICE forces
trtol to 1 whenever a d_cosim device is present (see doc/design_notes.rst).

The whole of `.ci/run` took 12 minutes on 8 cores, in a fresh clone with an empty HOME.
