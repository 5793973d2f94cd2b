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
   spanned 1.0 V and the measurement raised an error. ramp_inl now runs 1800 codes, and the same fault
   then reads inl_mv = 4.71 (an ad-hoc tt run, not yet a ``[[fault]]`` entry).
