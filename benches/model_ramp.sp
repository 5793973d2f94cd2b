model_ramp: ramp path with its 256-column load, driven through ls_up with the first row's timing
.include $ROOT/benches/ramp_load.spice
.include $ROOT/benches/rails.spice

* range_high = 1 selects the 1.0 V range
.param range_high = 1

* Cycle c of the first row starts at t0 + c*cycle, as the logic of the whole-circuit benches
* launches it (start at 60 ns, two synchroniser flops, then the row's first edge). The signal ramp
* runs on for 1840 codes, past the product's window, for an INL table beyond the 1.0 V span.
.param t0 = 85.2n
.param cycle = 10n
.param edge = 100p

* supplies and reference, the ramp path on its own rails as in the whole circuit
Vvdd vdd_pad 0 {vdd}
Vvddl vddl 0 {vddl}
Iref vdd_pad iref 2u
Rramp_vdd vdd_pad vdd_ramp {r_ramp_vdd}
Rramp_vss 0 vss_ramp {r_ramp_vss}

* controls on vddl, level-shifted as in the product
Vrst rst_l 0 PWL(0 {vddl} {t0 + 10*cycle} {vddl} {t0 + 10*cycle + edge} 0
+ {t0 + 240*cycle} 0 {t0 + 240*cycle + edge} {vddl} {t0 + 250*cycle} {vddl} {t0 + 250*cycle + edge} 0
+ {t0 + 418*cycle} 0 {t0 + 418*cycle + edge} {vddl} {t0 + 628*cycle} {vddl} {t0 + 628*cycle + edge} 0)
Ven en_l 0 PWL(0 0 {t0 + 10*cycle} 0 {t0 + 10*cycle + edge} {vddl}
+ {t0 + 70*cycle} {vddl} {t0 + 70*cycle + edge} 0 {t0 + 250*cycle} 0 {t0 + 250*cycle + edge} {vddl}
+ {t0 + 418*cycle} {vddl} {t0 + 418*cycle + edge} 0 {t0 + 628*cycle} 0 {t0 + 628*cycle + edge} {vddl})
Vrng rng_l 0 PWL(0 0 {t0} 0 {t0 + edge} {range_high*vddl})

Xup_rng vdd_ramp vddl vss_ramp rng_l rng ls_up
Xup_en vdd_ramp vddl vss_ramp en_l en ls_up
Xup_rst vdd_ramp vddl vss_ramp rst_l rst ls_up

* ramp path
Xbias vdd_ramp vss_ramp iref vbr vbrc vbp vbpc bias_gen
Xgen vdd_ramp vss_ramp vbr vbrc rng en rst vrc ramp_gen
Xbuf vdd_ramp vss_ramp vbr vbrc vrc ramp ramp_buf
Xload ramp vss_ramp ramp_load

.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ramp) v(en) v(rst) v(rng) v(vbr)
tran 5n 25.2u
wrdata model_ramp.dat v(ramp) v(en) v(rst) v(rng) v(vbr)
.endc
.end
