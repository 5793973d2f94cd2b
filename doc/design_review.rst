Design review
=============

The plan was reviewed twice before the first circuits went in, by reading the specification and the plan
and working concrete cases through them by hand. The table keeps every fault found, the fix that went
into the design, and the run that shows it. A state of "met at tt" means the run passes on the schematic
at the typical corner and the other corners are still to be shown.

======= ================================================ ======== ============================================= ================================== ==================
key     failing case                                     severity fix                                           test or run                        state
======= ================================================ ======== ============================================= ================================== ==================
R1      the buffer's start transient leaves 2 to 4 mV    high     40 lead cycles before every counted window,   ramp_inl at every corner, fitted   met at every corner
        at the first counted code with an 8-cycle lead            buffer C/gm at most 60 ns on 270 pF (46 to    from the first counted code
                                                                  49 ns as built)
R2      slow_cold, 0.5 V range: the 80 mV flip lands     high     20-code offset, N_reset at most 64 at         code prints n_reset and left for   met at tt, corners
        past the 256-code window (code 266)                       slow_cold, first-stage gain at least 4        both rows                          pending
                                                                  (7.4 as built)
R3      comp_cs swings kick the shared bias, so the      high     ramp path on its own filtered bias leg,       code and code_fs1 with the         met at tt
        ramp loses about 0.06 LSB per flipped column              cascoded comp_cs load, decoupled vbp, an      aggregate column; code prints the
                                                                  aggregate of 255 columns in the code bench    ramp's kick at the aggregate flip
R4      a saturated or sun-lit pixel reads              medium   1023 when a window closes with no edge and    Icarus counter test (saturated,    met
        1024 - N_reset instead of white                           cmp low                                       sagging reset)
R5      slow_cold FPN at 1000 um2 per capacitor can      medium   C1 = C2 = 2.0 pF (1333 um2), C3 = 4.0 pF,     fpn at slow_cold and fast_hot,     met on the schematic
        read above 0.5 LSB over 30 seeds                          bench pixel and loads with mm_ok = 0          30 seeds                           (0.24 LSB); layout
                                                                                                                                                   pending
R6      slow_cold: 1024 codes span only 0.91 V, so the   medium   full scale follows the cap corner and is      ramp_inl prints span_mv            met at every corner
        1.0 V INL span is not inside the window                   stated; ramp_inl ramps on until it spans 1.0 V
R7      a residual cmp high at the first counted code    medium   40-cycle lead and a first-rising-edge rule    Icarus counter test (cmp high at   met; code at
        of the reset window reads as a sun-lit pixel                                                            a window's start), code            corners pending
R8      the INN switch sees V_az in bright rows, so      low      at most 20 pA per switch at 105 C with 1 V    fpn prints droop_mv                met (5.4 pA, droop
        droop grows with the swing                                across (1u/1u switches)                                                          0.014 mV at
                                                                                                                                                   fast_hot)
R9      the planned comparator fault (cross-coupled      medium   the fault is an auto-zero switch wired to the stab_az; hyst at every corner      hyst met; fault
        pair too wide) leaves stab_az passing                     other drain; hysteresis gets its own bench    (row comparator_hysteresis)        entry pending
S1      a dark pixel whose signal crossing falls a few   high     a window that closes with no edge counts 0    Icarus counter test (dark early    met
        codes before the signal window opens reads                when cmp is high and forces 1023 only when    crossing, -N_reset)
        1023 (the plan's no-edge rule)                            cmp is low
S2      the aggregate flips two codes ahead in both      medium   the aggregate stays dark in the signal ramp   code (80 mV row) and code_fs1      met at tt
        ramps, so its kick cancels in CDS and the code            of the 80 mV row and of code_fs1, so it
        bench cannot show it                                      disturbs only the reset count
======= ================================================ ======== ============================================= ================================== ==================

One claim of the first plan was wrong but harmless. The tail of comp_pre keeps its headroom at the end of a
dark ramp, because the pair's common source follows the lower gate (INN).

The first review found sound the LSB arithmetic, the polarity chain into the counter, the auto-zero loop's
phase margin, the headroom of the ramp path and of comp_pre at 3.0 V, the column power, the comparator
noise, the range ratio with unit branches of 30 um2 or more, the level shifters at 1.08 V and the CI time.
