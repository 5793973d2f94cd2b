* whole column ADC: shared ramp path, one column, the aggregate of 255 columns, level shifters and logic
* The deck defines the stimulus: vfd (floating diffusion), vagg (aggregate line), range_sel and the logic model.
.include $ROOT/spice/col_core.spice
.include $ROOT/build/bench/col_agg.spice
.include $ROOT/benches/pixel.spice
.include $ROOT/benches/logic_if.spice

* supplies and reference
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.5
Vvddl vddl_src 0 {vddl}
Rvddl vddl_src vddl 0.5
Iref vdd iref 2u

* shared ramp path
Xbias vdd 0 iref vbr vbrc vbp vbpc bias_gen
Xramp_gen vdd 0 vbr vbrc rng ramp_en ramp_rst vrc ramp_gen
Xramp_buf vdd 0 vbr vbrc vrc ramp ramp_buf
Xramp_wire ramp 0 cparasitic c=14p

* level shifters to the ramp and the columns
Xup_rng vdd vddl 0 rng_l rng ls_up
Xup_en vdd vddl 0 ramp_en_l ramp_en ls_up
Xup_rst vdd vddl 0 ramp_rst_l ramp_rst ls_up
Xup_az vdd vddl 0 az_l az ls_up
Xup_azb vdd vddl 0 azb_l azb ls_up
Xaz_wire az 0 cparasitic c=1.5p
Xazb_wire azb 0 cparasitic c=1.5p

* column under test and its pixel
Xcol vdd vddl 0 0 vbp vbpc pix ramp az azb cmp col_core
Xpix vdd 0 fd row isink pix bench_pixel
Vrow row_src 0 {vdd}
Rrow row_src row 1k
Isink vdd isink 4u
Rfd fd_src fd 10k

* the other 255 columns, one flip two codes ahead of the column under test
Xagg vdd vddl 0 0 vbp vbpc agg_pix ramp az azb agg_cmp col_core_x255
Ragg agg_src agg_pix 20
Xagg_line agg_pix 0 cparasitic c=510p

* logic through d_cosim, clock from 50 ohm with 200 ps edges
Vclk clk_src 0 PULSE(0 {vddl} 5n 200p 200p 4.8n 10n)
Rclk clk_src clk 50
Vrst_n rst_n_src 0 PWL(0 0 40n 0 40.2n {vddl})
Rrst_n rst_n_src rst_n 1k
Vstart start_src 0 PWL(0 0 60n 0 60.2n {vddl})
Rstart start_src start 1k
Rrange range_src range_sel 1k
Xlogic vddl 0 clk rst_n start range_sel cmp az_l azb_l ramp_rst_l ramp_en_l rng_l tx_win
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 valid hosramp_logic

* The logic's reset state reaches the bridges only after time zero, so the operating point sees
* both auto-zero switches open. The held inputs start near their auto-zero level instead of floating.
.ic v(xcol.inp)=0.8 v(xcol.inn)=0.8 v(xagg.inp)=0.8 v(xagg.inn)=0.8
