* ramp_load: the ramp line across 256 columns, each column C2 in series with C1 and the comparator input

* ramp line as drawn by layout/col_core.py: TopMetal1 (0.018 ohm/sq), 2.5 um wide across the pitch
.param ramp_sheet = 0.018
.param ramp_width = 2.5u
.param ramp_pitch = 24u
.param ramp_column_r = {ramp_sheet*ramp_pitch/ramp_width}

* The floorplan's 14 pF for the line, spread over the columns. The TopMetal1 line inside the pitch is
* already part of the core's extracted wiring below, so this is margin for the line's run to the buffer.
.param ramp_line_c = {14p/256}

* The line is a ladder of eight sections of 32 columns, each lumped at its centre between two half
* sections of line. Against a ladder of all 256 columns this keeps the far end's Elmore delay and
* first pole within 0.4%, with the line at 0.6 um and at 6 um, driven ideally or through 200 ohm.
.subckt ramp_load ramp vss
Xs1 ramp r1 vss ramp_columns32
Xs2 r1 r2 vss ramp_columns32
Xs3 r2 r3 vss ramp_columns32
Xs4 r3 r4 vss ramp_columns32
Xs5 r4 r5 vss ramp_columns32
Xs6 r5 r6 vss ramp_columns32
Xs7 r6 r7 vss ramp_columns32
Xs8 r7 far vss ramp_columns32
.ends ramp_load

* 32 columns: 128 units of 18.2 um for C2 and for C1
.subckt ramp_columns32 near far vss
Rnear near mid {16*ramp_column_r}
Rfar mid far {16*ramp_column_r}
XC2 mid inp cap_cmim w=205.9u l=205.9u mm_ok=0
XC1 inp vss cap_cmim w=205.9u l=205.9u mm_ok=0

* comparator input: the input pair's gate and the wiring on inp, about 0.1 pF a column
Cinput inp vss 3.2p

* the column's own wiring on the ramp in the extracted core (0.113 pF), and the line
Cwiring mid vss 3.62p
XCW mid vss cparasitic c={32*ramp_line_c}

* DC path for the comparator inputs, which auto-zero holds in the columns
RINP inp vss 1G
.ends ramp_columns32
