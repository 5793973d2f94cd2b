model_rows: whole circuit, the first row after power-up, for the column model's comparison
.include $ROOT/benches/whole_circuit.spice
.include $ROOT/benches/near_column.spice

* The command that runs this deck fills in the logic build's window (1024 or 256 codes) and the
* end of the row where the deck marks them with a dollar sign, and sets the parameters below.
.model hosramp_logic_model d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rtl/hosramp_w$SIGNAL_CODES.vvp"]

* range_high = 1 selects the 1.0 V range; fd_signal comes from pixel_levels.sp
.param range_high = 0
.param fd_reset = 2.7
.param fd_signal = 2.6
.param agg_swing = 0.08
.param lsb = {0.4885m*(1 + range_high)}
.param row1 = 90n
.param cycle = 10n

Vrange range_src 0 {range_high*vddl}

* floating diffusion transferred inside tx_win
Vfd fd_src 0 PWL(0 {fd_reset} {row1 + 480*cycle} {fd_reset} {row1 + 490*cycle} {fd_signal})

* aggregate: 2 codes up after release, so it flips first in both ramps, with the column's swing
Vagg agg_src 0 PWL(0 1.5 {row1 + 228*cycle} 1.5 {row1 + 230*cycle} {1.5 + 2*lsb}
+ {row1 + 480*cycle} {1.5 + 2*lsb} {row1 + 490*cycle} {1.5 + 2*lsb - agg_swing})

.control
set num_threads=1
save time ramp pix az ramp_en clk cmp valid agg_cmp code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
tran 1n $STOP 0 5n
set wr_singlescale
set wr_vecnames
wrdata code.txt ramp pix az ramp_en clk cmp valid agg_cmp code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
.endc
.end
