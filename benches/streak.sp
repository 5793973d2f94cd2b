streak: column's CDS code while the other 254 columns flip from 100 codes before it to 100 codes after it

* Each point is one conversion from the operating point, with the ramp jumped close to the flips of
* each window. Only the aggregate's swing changes from point to point, so the column flips at the
* same time in every point while the others' flip moves around it.

.include $ROOT/spice/bias_gen.spice
.include $ROOT/build/bench/col_agg.spice
.include $ROOT/benches/rails.spice
.include $ROOT/benches/ramp_load.spice

* 0.5 V range, 80 mV at the column
.param lsb=0.488m swing=80m offset=0
.param v0=1.2 vpark={v0+60*lsb} vreset=2.0 code=10n
.param vreset_agg={vreset+2*lsb}
.param vsignal_agg={vreset-swing-offset*lsb}

* The switch pedestal, comp_cs's resting offset and the delay put each flip about 36 codes past its
* balance point. Each window starts 40 codes below the first balance point in it, so the others flip
* about 75 codes after the jump, and the column flips about 76 codes into the reset window and
* 176 codes into the signal window.
.param tr0=1.3u reset_codes=110 tj=2.8u tsig={tj+20n} signal_codes=300
.param vjump_reset={vpark-40*lsb} vjump_signal={vpark+swing-140*lsb}

* pads and rails
Vvdd vdd_pad 0 {vdd}
Vvddl vddl_pad 0 {vddl}
Iref vdd_pad iref 2u
Rcol_vdd vdd_pad vdd_col {r_col_vdd}
Rcol_vddl vddl_pad vddl_col {r_col_vddl}
Rcol_vss 0 vss_col {r_col_vss}
Rcol_quiet vss_ramp vss_quiet {r_col_quiet}
Rramp_vdd vdd_pad vdd_ramp {r_ramp_vdd}
Rramp_vss 0 vss_ramp {r_ramp_vss}
Rlogic_vss 0 vss_logic {r_logic_vss}

* bias with the ramp path
Xbias vdd_ramp vss_ramp iref vbr vbrc vbp vbpc bias_gen

* auto-zero drive, as from ls_up
Vaz azs vss_ramp pwl(0 {vdd} 1u {vdd} 1.005u 0)
Vazb azbs vss_ramp pwl(0 0 1u 0 1.005u {vdd})
Raz azs az 200
Razb azbs azb 200
Xaz_wire az vss_col cparasitic c=1.5p
Xazb_wire azb vss_col cparasitic c=1.5p

* ramp from the buffer's output impedance, both windows jumped close to their flips
Vramp ramps vss_ramp pwl(0 {vpark} 1.2u {vpark} 1.22u {vjump_reset} {tr0} {vjump_reset}
+ {tr0+reset_codes*code} {vjump_reset+reset_codes*lsb} {tr0+reset_codes*code+20n} {v0}
+ {tj} {v0} {tsig} {vjump_signal} {tsig+signal_codes*code} {vjump_signal+signal_codes*lsb})
Rramp ramps ramp_out 200

* ramp line, column 255 at the far end
Rline1 ramp_out ramp_a1 {17*ramp_column_r}
Rline2 ramp_a1 ramp_a2 {32*ramp_column_r}
Rline3 ramp_a2 ramp_a3 {32*ramp_column_r}
Rline4 ramp_a3 ramp_a4 {32*ramp_column_r}
Rline5 ramp_a4 ramp_a5 {32*ramp_column_r}
Rline6 ramp_a5 ramp_a6 {32*ramp_column_r}
Rline7 ramp_a6 ramp_a7 {31.5*ramp_column_r}
Rline8 ramp_a7 ramp_a8 {31*ramp_column_r}
Rline9 ramp_a8 ramp {16*ramp_column_r}
Xline_a1 ramp_a1 vss_col cparasitic c={33*ramp_line_c}
Xline_a2 ramp_a2 vss_col cparasitic c={32*ramp_line_c}
Xline_a3 ramp_a3 vss_col cparasitic c={32*ramp_line_c}
Xline_a4 ramp_a4 vss_col cparasitic c={32*ramp_line_c}
Xline_a5 ramp_a5 vss_col cparasitic c={32*ramp_line_c}
Xline_a6 ramp_a6 vss_col cparasitic c={32*ramp_line_c}
Xline_a7 ramp_a7 vss_col cparasitic c={31*ramp_line_c}
Xline_a8 ramp_a8 vss_col cparasitic c={31*ramp_line_c}
Xline_far ramp vss_col cparasitic c={ramp_line_c}

* window marks for the measurement: 1 reset, 2 signal to the end of the run
* The signal mark never falls, because a sample inside a fall from 2 to 0 reads as a second window 1.
Vwin win 0 pwl(0 0 {tr0} 0 {tr0+1n} 1 {tr0+reset_codes*code} 1 {tr0+reset_codes*code+1n} 0
+ {tsig} 0 {tsig+1n} 2)
Rwin win 0 1meg

* column under test and its pixel line
Vpix pixs 0 pwl(0 {vreset} 2.5u {vreset} 2.52u {vreset-swing})
Rpix pixs pix 5k
Xpix_line pix 0 cparasitic c=2p
Xcol vdd_col vddl_col vss_col vss_quiet vbp vbpc pix ramp az azb cmp col_core
Xcmp_wire cmp vss_col cparasitic c=5f
Xcmp_gate cmp vss_logic cparasitic c=2f

* the other 254 columns: 2 codes up after the release, then offset codes beyond the column's swing
Vagg agg_src 0 pwl(0 {vreset} 1.1u {vreset} 1.12u {vreset_agg} 2.5u {vreset_agg} 2.52u {vsignal_agg})
Ragg agg_src agg_pix 20
Xagg_line agg_pix 0 cparasitic c=508p
Xagg vdd_col vddl_col vss_col vss_quiet vbp vbpc agg_pix ramp_a1 ramp_a2 ramp_a3 ramp_a4 ramp_a5 ramp_a6
+ ramp_a7 ramp_a8 az azb agg_cmp col_core_x254
Xagg_cmp_wire agg_cmp vss_col cparasitic c=1.27p
Xagg_cmp_gates agg_cmp vss_logic cparasitic c=508f

.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmp) v(agg_cmp) v(ramps) v(win) v(vddl_pad)
foreach point -100 -30 -20 -10 -5 -2 0 2 5 10 30 100
  alterparam offset=$point
  reset
  tran 1n 5.87u 0 5n
  wrdata streak_{$point}.txt v(cmp) v(agg_cmp) v(ramps) v(win) v(vddl_pad)
end
rusage totcputime
.endc
.end
