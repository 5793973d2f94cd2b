Design review
=============

The plan was reviewed twice before the first circuits went in, by reading the specification and the plan
and working concrete cases through them by hand. The table keeps every fault found, the fix that went
into the design, and the run that shows it. R1 to R9 come from the first review and S1 and S2 from the
second. The states are those of the schematic runs listed in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 20 14

   * - key
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - R1
     - the buffer's start transient leaves 2 to 4 mV at the first counted code with an 8-cycle lead
     - high
     - 40 lead cycles before every counted window, buffer C/gm at most 60 ns on 270 pF (46 to 49 ns as built)
     - ramp_inl at every corner, fitted from the first counted code
     - met at every corner
   * - R2
     - slow_cold, 0.5 V range: the 80 mV flip lands past the 256-code window (code 266)
     - high
     - 20-code offset, N_reset at most 64 at slow_cold, first-stage gain at least 4 (7.4 as built)
     - code prints n_reset and left for both rows
     - met at every corner (slow_cold 80 mV row: flip at reset code 41.4, 40 codes left)
   * - R3
     - comp_cs swings kick the shared bias, so the ramp loses about 0.06 LSB per flipped column
     - high
     - ramp path on its own filtered bias leg, cascoded comp_cs load, vbp and vbpc decoupled with 100 pF each, an aggregate of 255 columns in the code bench
     - code and code_fs1 with the aggregate column; code prints the ramp's kick at the aggregate flip
     - met at every corner (kick at most 0.049 LSB, code errors at most 0.67 LSB)
   * - R4
     - a saturated or sun-lit pixel reads 1024 - N_reset instead of white
     - medium
     - 1023 when a window closes with no edge and cmp low
     - Icarus counter test (saturated, sagging reset)
     - met
   * - R5
     - slow_cold FPN at 1000 um2 per capacitor can read above 0.5 LSB over 30 seeds
     - medium
     - C1 = C2 = 2.0 pF (1333 um2), C3 = 4.0 pF, bench pixel and loads with mm_ok = 0
     - fpn at slow_cold and fast_hot, 30 seeds
     - met on the schematic (0.24 LSB), extracted view waits for the layout
   * - R6
     - slow_cold: 1024 codes span only 0.91 V, so the 1.0 V INL span is not inside the window
     - medium
     - full scale follows the cap corner and is stated; ramp_inl ramps on until it spans 1.0 V
     - ramp_inl prints span_mv
     - met at every corner
   * - R7
     - a residual cmp high at the first counted code of the reset window reads as a sun-lit pixel
     - medium
     - 40-cycle lead and a first-rising-edge rule
     - Icarus counter test (cmp high at a window's start), code
     - met in Icarus; code meets its rows at every corner
   * - R8
     - the INN switch sees V_az in bright rows, so droop grows with the swing
     - low
     - at most 20 pA per switch at 105 C with 1 V across (1u/1u switches leak 5.4 pA)
     - fpn prints droop_mv
     - met (0.014 mV at fast_hot)
   * - R9
     - the planned comparator fault (cross-coupled pair too wide) leaves stab_az passing
     - medium
     - the fault is an auto-zero switch wired to the other drain, and hysteresis gets its own bench
     - stab_az, and hyst at every corner (row comparator_hysteresis)
     - hyst met; the fault entry is not written yet
   * - S1
     - a dark pixel whose signal crossing falls a few codes before the signal window opens reads 1023 under the plan's no-edge rule
     - high
     - a window that closes with no edge counts 0 when cmp is high and forces 1023 only when cmp is low
     - Icarus counter test (dark early crossing) and the row dark_pixel_early_crossing
     - met
   * - S2
     - the aggregate flips two codes ahead in both ramps, so its kick cancels in CDS and the code bench cannot show it
     - medium
     - the aggregate stays dark in the signal ramp of the 80 mV row and of code_fs1, so it disturbs only the reset count
     - code (80 mV row) and code_fs1
     - met at every corner (80 mV row error at most 0.67 LSB, code_fs1 0.62 LSB at tt)

One claim of the first plan was wrong but harmless. The tail of comp_pre keeps its headroom at the end of a
dark ramp, because the pair's common source follows the lower gate (INN).

The first review found sound the LSB arithmetic, the polarity chain into the counter, the auto-zero loop's
phase margin, the headroom of the ramp path and of comp_pre at 3.0 V, the column power, the comparator
noise, the range ratio with unit branches of 30 um2 or more, the level shifters at 1.08 V and the CI time.
