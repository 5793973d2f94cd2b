* whole column ADC: shared ramp path, the far column under test, the aggregate of the other 254 columns
* along the ramp line, level shifters and logic; benches/near_column.spice adds the near column
* The deck defines the stimulus: vfd (floating diffusion), vagg (aggregate line), range_sel and the logic model.
.include $ROOT/spice/col_core.spice
.include $ROOT/build/bench/col_agg.spice
.include $ROOT/benches/ramp_load.spice
.include $ROOT/benches/pixel.spice
.include $ROOT/benches/logic_if.spice
.include $ROOT/benches/rails.spice

* pads
Vvdd vdd_pad 0 {vdd}
Vvddl vddl_pad 0 {vddl}
Iref vdd_pad iref 2u

* column rails, shared by the column under test and the aggregate
Rcol_vdd vdd_pad vdd_col {r_col_vdd}
Rcol_vddl vddl_pad vddl_col {r_col_vddl}
Rcol_vss 0 vss_col {r_col_vss}

* vss_quiet meets the ramp path's ground beside the integrating capacitor and carries no DC current
Rcol_quiet vss_ramp vss_quiet {r_col_quiet}

* ramp path rails
Rramp_vdd vdd_pad vdd_ramp {r_ramp_vdd}
Rramp_vss 0 vss_ramp {r_ramp_vss}

* logic rails, joined to the others only at the pads
Rlogic_vddl vddl_pad vddl_logic {r_logic_vddl}
Rlogic_vss 0 vss_logic {r_logic_vss}

* shared ramp path
Xbias vdd_ramp vss_ramp iref vbr vbrc vbp vbpc bias_gen
Xramp_gen vdd_ramp vss_ramp vbr vbrc rng ramp_en ramp_rst vrc ramp_gen
Xramp_buf vdd_ramp vss_ramp vbr vbrc vrc ramp_out ramp_buf

* Ramp line from the buffer at column 0 to column 255, one tap a column position (i + 0.5 columns
* of line for column i). The near column is column 0 and the column under test column 255. The
* aggregate's eight groups sit at their centres, which keeps the far column's Elmore delay and first
* pole within 0.4% of a ladder of every column.
Rline0 ramp_out ramp_near {0.5*ramp_column_r}
Rline1 ramp_near ramp_a1 {16.5*ramp_column_r}
Rline2 ramp_a1 ramp_a2 {32*ramp_column_r}
Rline3 ramp_a2 ramp_a3 {32*ramp_column_r}
Rline4 ramp_a3 ramp_a4 {32*ramp_column_r}
Rline5 ramp_a4 ramp_a5 {32*ramp_column_r}
Rline6 ramp_a5 ramp_a6 {32*ramp_column_r}
Rline7 ramp_a6 ramp_a7 {31.5*ramp_column_r}
Rline8 ramp_a7 ramp_a8 {31*ramp_column_r}
Rline9 ramp_a8 ramp {16*ramp_column_r}

* the line's own capacitance at each tap, returning to the columns' vss
Xline_near ramp_near vss_col cparasitic c={ramp_line_c}
Xline_a1 ramp_a1 vss_col cparasitic c={32*ramp_line_c}
Xline_a2 ramp_a2 vss_col cparasitic c={32*ramp_line_c}
Xline_a3 ramp_a3 vss_col cparasitic c={32*ramp_line_c}
Xline_a4 ramp_a4 vss_col cparasitic c={32*ramp_line_c}
Xline_a5 ramp_a5 vss_col cparasitic c={32*ramp_line_c}
Xline_a6 ramp_a6 vss_col cparasitic c={32*ramp_line_c}
Xline_a7 ramp_a7 vss_col cparasitic c={31*ramp_line_c}
Xline_a8 ramp_a8 vss_col cparasitic c={31*ramp_line_c}
Xline_far ramp vss_col cparasitic c={ramp_line_c}

* level shifters beside the ramp path; their inputs come from the logic's vddl
Xup_rng vdd_ramp vddl_logic vss_ramp rng_l rng ls_up
Xup_en vdd_ramp vddl_logic vss_ramp ramp_en_l ramp_en ls_up
Xup_rst vdd_ramp vddl_logic vss_ramp ramp_rst_l ramp_rst ls_up
Xup_az vdd_ramp vddl_logic vss_ramp az_l az ls_up
Xup_azb vdd_ramp vddl_logic vss_ramp azb_l azb ls_up
Xaz_wire az vss_col cparasitic c=1.5p
Xazb_wire azb vss_col cparasitic c=1.5p

* column under test and its pixel, the pixel on its own supply
Xcol vdd_col vddl_col vss_col vss_quiet vbp vbpc pix ramp az azb cmp col_core
Xcmp_wire cmp vss_col cparasitic c=5f
Vpixel vdd_pix 0 {vdd}
Xpix vdd_pix 0 fd row isink pix bench_pixel
Vrow row_src 0 {vdd}
Rrow row_src row 1k
Isink vdd_pix isink 4u
Rfd fd_src fd 10k

* the other 254 columns, one flip two codes ahead of the column under test
* Their cmp lines carry 254 wires to the counters (5 fF each) and 254 counter inputs (2 fF each).
Xagg vdd_col vddl_col vss_col vss_quiet vbp vbpc agg_pix ramp_a1 ramp_a2 ramp_a3 ramp_a4 ramp_a5 ramp_a6
+ ramp_a7 ramp_a8 az azb agg_cmp col_core_x254
Ragg agg_src agg_pix 20
Xagg_line agg_pix 0 cparasitic c=508p
Xagg_cmp_wire agg_cmp vss_col cparasitic c=1.27p
Xagg_cmp_gates agg_cmp vss_logic cparasitic c=508f

* logic through d_cosim, clock from 50 ohm with 200 ps edges
Vclk clk_src 0 PULSE(0 {vddl} 5n 200p 200p 4.8n 10n)
Rclk clk_src clk 50
Vrst_n rst_n_src 0 PWL(0 0 40n 0 40.2n {vddl})
Rrst_n rst_n_src rst_n 1k
Vstart start_src 0 PWL(0 0 60n 0 60.2n {vddl})
Rstart start_src start 1k
Rrange range_src range_sel 1k
Xlogic vddl_logic vss_logic clk rst_n start range_sel cmp az_l azb_l ramp_rst_l ramp_en_l rng_l tx_win
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 valid hosramp_logic

* The logic's reset state reaches the bridges only after time zero, so the operating point sees ramp_rst,
* ramp_en and both auto-zero switches open. vrc starts at 0 V, where the parked integrator holds it, and the
* held inputs near their auto-zero level; the first auto-zero, 2 us long, forgets these values.
.ic v(vrc)=0
.ic v(xcol.inp)=0.8 v(xcol.inn)=0.8 v(xagg.inp)=0.8 v(xagg.inn)=0.8

* Plain Newton from zero strays with the bias filter unsettled, and at slow_cold gmin and source stepping
* then failed too, leaving only the transient fallback. Go straight to gmin stepping, as the ramp benches do.
.option noopiter

* Trapezoidal integration instead of the configuration's gear. On this netlist it takes about 30% fewer
* Newton iterations (2.5 us of code_fs1 at tt: 35320 against 45352) at the clock edges' timepoints,
* which keeps each whole-circuit bench inside its CPU budget. This line must follow the header's .option.
.option method=trap
