Design notes
============

Each failure met while designing the blocks, with its cause and the fix that went in. Figures are from
``signoff sim`` runs on the schematic unless a note says otherwise.

Ramp path
---------

False operating point in the ramp benches
   The first ramp_inl runs started with vbr far from its operating value (2.73 V at tt, 2.56 V at
   slow_cold), so the ramp never ran. The two series capacitors of the lumped ramp load left their middle
   node without a DC path, and at slow_cold plain Newton stopped on a wrong point with 0.6 V across the
   ramp leg's filter resistor without any error. The load now has a 1 Gohm DC path on its middle node,
   the ramp decks set ``.option noopiter``, and the post script fails a run whose vbr moves by more than
   1 mV inside the fitted window.

Range ratio spread
   With two-by-four stacks of the unit source (128 um2 of gate per branch) the range ratio had a sigma of
   0.16 % over 30 seeds, so 3 sigma was 0.48 % against the 0.3 % budget. Each 1 uA branch is now four
   strings of eight units (512 um2), which gives 0.078 %.

Ramp buffer too slow
   A 400 um follower gave gm = 3.3 mS at tt and 2.9 mS at fast_hot, so C/gm on 270 pF was 83 to 94 ns and
   0.22 mV of the start transient was left at the first counted code at fast_hot. The follower is now
   1600 um wide (gm 5.0 to 6.5 mS, C/gm 46 to 49 ns).

Ramp slope 6 % high
   The stacked unit sources deliver 2.089 uA rather than 2.000 uA. The integrating capacitor went from
   20 pF to 21.0 pF, which gives 97.7 mV/us at tt.

Planted body-effect fault stopped the bench instead of failing it
   With the buffer's n-well tied to vdd the follower gain falls to about 0.69, so 1300 codes no longer
   spanned 1.0 V and the measurement raised an error. ramp_inl now runs 1800 codes. The fault is the
   ``[[fault]]`` entry ramp_buf_nwell, and with its patch applied to a copy of the tree,
   ``signoff sim signoff/hosramp.toml ramp_inl`` read inl_mv = 4.71 at tt, 5.54 at slow_cold and 4.10 at
   fast_hot on the schematic, against 0.006 to 0.075 without it. The bench ran to its figures at every
   corner.

INL figure refused at a crossing
   At the slow_cold_bcs crossing (ss MOS, bcs passives, -40 C, 3.0 V) ramp_inl printed inl_mv = 0.016,
   and signoff judged the row "not measured", because a figure 60 times below its limit looks as if it had
   lost its unit's prefix. The figure is in mV, as the measurement tests show, so the ramp_inl bench lists
   ``inl_mv`` in ``as_printed``, and the same run is then met (``make crossings``, see the crossings
   page).

Comparator core
---------------

Hysteresis read as delay
   A slow sweep at 1 mV/us gave 1.15 mV of apparent hysteresis, which is the comparator's delay in both
   directions rather than a latch. The hyst bench now sweeps at 0.25, 0.5 and 1 mV/us and fits the width
   with a quadratic in the slope, so the figure is the zero-slope value. At tt it agrees with a DC sweep
   up and down to about 0.02 mV. A square-root fit landed 0.2 to 0.5 mV negative and was dropped.

Hysteresis row with a lone maximum
   A measured hysteresis can come out slightly negative from the fit, and a lone max is not met by a
   negative figure. The row comparator_hysteresis bounds the figure on both sides at 0.25 mV.

Droop read during settling
   The first droop figure at tt was 0.1 mV because INP was still settling about 100 ns after the pixel
   returned. The pixel and ramp now return at 17.0 us and the droop is read at 18.0 us (-0.005 mV).

Loop gain with one side broken
   Breaking only the inp side of the auto-zero loop gave a loop gain below 1, because the other side's
   loop swamps the cross-coupled load. stab_az breaks the loop in differential mode, with two copies of
   col_core sharing one operating point, so col_core itself is not edited for the measurement.

Logic and cosimulation
----------------------

Kit cells dominate the cosimulation time
   The first smoke run took 5 min of CPU for two rows. The PSP models of the kit standard cells around the
   bridges cost far more than the cosimulation itself (0.5 s). Inverted digital nodes halved the number of
   cells, and a 10 ns maximum step in the smoke deck brought it to about 5 s per simulated us.

Icarus crashes on a queue in an automatic task
   ``.size()`` of a queue declared inside an automatic task segfaults vvp in Icarus 13. The testbench keeps
   its queues at module scope.

``$isunknown`` on a concatenation
   In Icarus 13 ``$isunknown`` returns 1 for a concatenation whose bits are all known. The testbench
   checks for unknowns with an XOR reduction compared against ``1'bx``.

Whole circuit
-------------

Operating point failed with the logic attached
   The first code run stopped at the operating point with every node at NaN. The digital outputs are
   low at the operating point because the logic's reset reaches the bridges only after time zero, so az
   and azb were both low, both auto-zero switches were open, and the capacitor-only inputs of the column
   and of the aggregate had no DC path. The whole-circuit netlist now starts those four inputs at 0.8 V with
   ``.ic``, near their auto-zero level, and the auto-zero phase of the first row settles the rest. The
   operating point still converges only through ngspice's transient fallback after gmin and source
   stepping fail, which signoff notes on the code bench. The first row's park and auto-zero phases settle
   the circuit before any counted code, so the rows are not affected, but a true DC solution is still
   open.

Bias lines kicked by the aggregate's flips
   With 2.4 pF of decoupling, the flip of the aggregate column (255 comp_cs outputs and tails) threw vbpc
   by +230 mV and -140 mV, and the columns' leg, which has only 2 uA, took microseconds to restore it. The
   column under test then sat with its comp_cs output high through auto-zero, and the first row's N_reset
   was 67 codes against 41 in the second. vbp and vbpc now carry 100 pF each to vdd. A flip then moves
   vbpc by about 20 mV and vbp by 9 mV, and the 80 mV row's code error at tt fell from 0.88 to 0.21 LSB
   (``signoff sim`` runs of code at tt before and after, both without the blocks' wire loads).

First row after start-up
   The first row still reads N_reset 4 to 21 codes higher than the second (53.0 against 42.4 at tt),
   because its park and pre-ramp start from the operating point while a later row starts from the
   previous row's result phase. The CDS code is not affected (errors of -0.31 and 0.42 LSB at tt in the CI run), because
   both windows of a row see the same ramp.

Code bench CPU time
   A code run takes 644 s of CPU at tt against the plan's 5 min, and code_fs1 328 s against 3 min. About
   80 % of the time goes into device evaluation, at about 42 timepoints per clock period, which the
   breakpoints of the 200 ps clock edges set, over about 200 PSP devices. XSPICE forces trtol to 1
   whenever an A device is present, so the usual way of loosening the step control is closed. Writing the
   ramp generator's unit strings as m=4 devices removed 48 transistors but did not shorten the run
   noticeably (631 s before, 644 s after, with the bias change in between). Not fixed in this first cut.

Layout
------

Figures in this section come from ``signoff run`` and ``signoff extract`` on ``signoff/col_core.toml``, on
the layout that ``layout/col_core.py`` draws, unless a note says otherwise.

TopMetal1 bus beside the capacitor array
   A trial drawing of one 18.2 um unit, with a TopMetal1 stub from its top plate into a bus 0.6 um beyond
   the MIM edge, failed TM1.b in the kit's deck. The plate, the stub and the bus form one shape with a
   0.88 um notch, where 1.64 um is needed. A TopMetal1 bus on each side of the array would then need a
   pitch above 24 um, so inp and inn run on TopMetal2 beside the plates and reach each top plate through
   one TopVia2. The stub across the MIM edge was clean (MIM.e is not raised by it), and the dummies and the
   band-limit capacitor use such stubs.

First DRC of the core
   The first complete drawing had 92 violations in five rules. The cascodes' source stubs ran 0.14 um
   beside the tail devices' drain stubs of the same net, with their Via1s 0.16 um apart (M1.b, V1.b).
   Each cascode now sits with its source strip right above its source device's drain strip, so the two
   stubs are one. Each unit's TopMetal2 tab was 1.9 um tall, 50 nm short of the TopVia2's own 2.0 um pad,
   which left 50 nm steps (TM2.a, TM2.b); the tabs are 2.0 um now. The band-limit capacitor's tab pad stood
   1.44 um from its top plate (TM1.b), because the PCell insets the top plate of an 11.5 um unit by
   0.08 um rather than the 0.28 um of the 18.2 um unit. The pad now keeps 1.74 um. The next run
   found a Metal2 segment of xl only 0.4 um long (0.12 um2 against 0.144, M2.d) and one step at the end of
   the inn bus. Metal2 segments are now at least 0.5 um long and the buses end flush with the last tab, and
   the third run was clean.

LVS stops on ls_down's wire load
   lvs refuses col_core while ``spice/ls_down.spice`` still holds its estimated wire load XWMID, since a
   cparasitic can't be drawn ("the schematic holds ideal elements": XLS/XWMID). That load goes with the
   resize of ls_down's first stage, which is a separate change. Until then lvs fails on that line alone,
   and the planted fault fault_c2_unit_open can't be seen either, because lvs fails without it. With a copy
   of ls_down.spice without the load in its place, the whole run of the configuration ended in SIGNOFF
   PASS, both faults caught.

Switch fault gives no loop gain rather than a negative margin
   With the inp switch wired to dn (fault_az_switch_drain), both inputs sit on dn during auto-zero, so the
   loop no longer closes from dp. On the extracted fault copy at tt, stab_az's differential loop gain at DC
   fell to -176 dB, the bench found no unity-gain crossing and the row got no value at any corner, which
   fails it. The plan expected positive feedback from this fault. That needs both switches crossed
   (inp to dn and inn to dp), which in a trial on the schematic at tt (``signoff sim ... --schematic``, not
   a fault entry) read pm_deg = -86.6.
