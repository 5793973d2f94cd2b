model_ramp: ramp path loaded by the columns, driven through ls_up with the first row's timing
.include $ROOT/build/bench/col_agg.spice
.include $ROOT/benches/pixel.spice
.include $ROOT/benches/rails.spice

* range_high = 1 selects the 1.0 V range
.param range_high = 1
.param lsb = {0.4885m*(1 + range_high)}

* Cycle c of the first row starts at t0 + c*cycle, as the logic of the whole-circuit benches
* launches it (start at 60 ns, two synchroniser flops, then the row's first edge). The signal ramp
* runs on for 1840 codes, past the product's window, for an INL table beyond the 1.0 V span.
.param t0 = 85.2n
.param cycle = 10n
.param edge = 100p

* pads and rails as in the whole circuit
Vvdd vdd_pad 0 {vdd}
Vvddl vddl_pad 0 {vddl}
Iref vdd_pad iref 2u
Rcol_vdd vdd_pad vdd_col {r_col_vdd}
Rcol_vddl vddl_pad vddl_col {r_col_vddl}
Rcol_vss 0 vss_col {r_col_vss}
Rcol_quiet vss_ramp vss_quiet {r_col_quiet}
Rramp_vdd vdd_pad vdd_ramp {r_ramp_vdd}
Rramp_vss 0 vss_ramp {r_ramp_vss}
Rlogic_vddl vddl_pad vddl_logic {r_logic_vddl}

* controls on the logic's vddl, level-shifted as in the product
Vrst rst_l 0 PWL(0 {vddl} {t0 + 40*cycle} {vddl} {t0 + 40*cycle + edge} 0
+ {t0 + 210*cycle} 0 {t0 + 210*cycle + edge} {vddl} {t0 + 250*cycle} {vddl} {t0 + 250*cycle + edge} 0
+ {t0 + 418*cycle} 0 {t0 + 418*cycle + edge} {vddl} {t0 + 628*cycle} {vddl} {t0 + 628*cycle + edge} 0)
Ven en_l 0 PWL(0 0 {t0 + 40*cycle} 0 {t0 + 40*cycle + edge} {vddl}
+ {t0 + 100*cycle} {vddl} {t0 + 100*cycle + edge} 0 {t0 + 250*cycle} 0 {t0 + 250*cycle + edge} {vddl}
+ {t0 + 418*cycle} {vddl} {t0 + 418*cycle + edge} 0 {t0 + 628*cycle} 0 {t0 + 628*cycle + edge} {vddl})
Vrng rng_l 0 PWL(0 0 {t0} 0 {t0 + edge} {range_high*vddl})
Vaz az_l 0 PWL(0 {vddl} {t0 + 200*cycle} {vddl} {t0 + 200*cycle + edge} 0)
Vazb azb_l 0 PWL(0 0 {t0 + 200*cycle} 0 {t0 + 200*cycle + edge} {vddl})

Xup_rng vdd_ramp vddl_logic vss_ramp rng_l rng ls_up
Xup_en vdd_ramp vddl_logic vss_ramp en_l en ls_up
Xup_rst vdd_ramp vddl_logic vss_ramp rst_l rst ls_up
Xup_az vdd_ramp vddl_logic vss_ramp az_l az ls_up
Xup_azb vdd_ramp vddl_logic vss_ramp azb_l azb ls_up
Xaz_wire az vss_col cparasitic c=1.5p
Xazb_wire azb vss_col cparasitic c=1.5p

* ramp path
Xbias vdd_ramp vss_ramp iref vbr vbrc vbp vbpc bias_gen
Xgen vdd_ramp vss_ramp vbr vbrc rng en rst vrc ramp_gen
Xbuf vdd_ramp vss_ramp vbr vbrc vrc ramp ramp_buf
Xramp_wire ramp vss_col cparasitic c=14p

* The load is the whole circuit's: one column on a dark bench pixel and the other 255 as the
* aggregate, which steps 2 codes up after release as there and so flips near code 58 of each ramp.
Xcol vdd_col vddl_col vss_col vss_quiet vbp vbpc pix ramp az azb cmp col_core
Xcmp_wire cmp vss_col cparasitic c=5f
Vpixel vdd_pix 0 {vdd}
Xpix vdd_pix 0 fd row isink pix bench_pixel
Vrow row_src 0 {vdd}
Rrow row_src row 1k
Isink vdd_pix isink 4u
Vfd fd 0 2.7
Xagg vdd_col vddl_col vss_col vss_quiet vbp vbpc agg_pix ramp az azb agg_cmp col_core_x255
Vagg agg_src 0 PWL(0 1.5 {t0 + 228*cycle} 1.5 {t0 + 230*cycle} {1.5 + 2*lsb})
Ragg agg_src agg_pix 20
Xagg_line agg_pix 0 cparasitic c=510p
Xagg_cmp_wire agg_cmp vss_col cparasitic c=1.275p

.ic v(xcol.inp)=0.8 v(xcol.inn)=0.8 v(xagg.inp)=0.8 v(xagg.inn)=0.8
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
