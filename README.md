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

RESULTS_TABLE

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block |
| `rtl/` | sequencer, counter, their top and the d_cosim wrapper (SystemVerilog) |
| `benches/` | ngspice testbenches, the bench pixel, the logic interface and the aggregate column's generator |
| `meas/` | Python measurement code that the benches run as post scripts |
| `tests/` | Python tests of the measurement code, the Icarus tests of the logic and a cosimulation smoke test |
| `signoff/` | the locked limits, the project's configuration and the pending list |

## Building and testing

The tools are those of the machine: ngspice 45 with d_cosim and Icarus (ivlng), Icarus Verilog 13, Python 3
with NumPy and pytest, GNU make, and the IHP SG13G2 kit under `PDK_ROOT`. `make all` builds the two d_cosim
images of the logic (`build/rtl/hosramp_w1024.vvp` and `hosramp_w256.vvp`) and the aggregate column of the
whole-circuit benches. The test command is

    make test

which runs the measurement tests (pytest), the Icarus tests of the logic (`tests/rtl/run_rtl.py`, closing on
`N passed, M failed`) and a one-row cosimulation smoke test of the logic in ngspice.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it. It runs the benches at the corners and
samples of the locked limits file and holds every figure to the specification. Only a run whose last line is
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing item on the pending list,
`signoff/pending`, which CI prints. `.ci/run` installs what it uses, builds everything, runs `make test` and
then `signoff run` on each configuration in `signoff/`.

CI_TIME
