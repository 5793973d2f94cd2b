az_settle: column core's auto-zero after a bright and a dark row, released at cycle 200 and 1000 cycles later

* 1.0 V range pre-ramp of 60 codes, as in a row
.param cycle = 10n
.param lsb = 0.977m
.param v0 = 1.2
.param vpark = {v0 + 60*lsb}
.param vreset = 2.0
.param bright = 1.0

* row start (az closes), the product's release and the long auto-zero's release, in cycles
.param trow = 3u
.param release = 200
.param late = 1200

* Stored level read half a cycle before each release, referred to the pixel by the charge-sum gain
* C1/(C1 + C2 + about 0.1 pF) and to LSB of the 0.5 V range. Read 30 cycles after the release
* instead, it also carries the first stage's kickback onto the floating INP, which follows the
* stage's output and so the residual's sign; at a crossing the stage is balanced again.
.param before = 0.5
.param gain_pix = 0.488
.param lsb_half = {0.5/1024}

.csparam trow = {trow}
.csparam cycle = {cycle}
.csparam release = {release}
.csparam late = {late}
.csparam before = {before}
.csparam gain_pix = {gain_pix}
.csparam lsb_half = {lsb_half}

.include $ROOT/spice/col_core.spice

* supplies
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* The previous row ends its auto-zero at 1 us, and its row converts while az is open.
* az closes again at trow and opens at the product's release or the long one.
Vaz_short azs_short 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 {trow} 0 {trow + 5n} {vdd}
+ {trow + release*cycle} {vdd} {trow + release*cycle + 5n} 0)
Vazb_short azbs_short 0 pwl(0 0 1u 0 1.005u {vdd} {trow} {vdd} {trow + 5n} 0
+ {trow + release*cycle} 0 {trow + release*cycle + 5n} {vdd})
Vaz_long azs_long 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 {trow} 0 {trow + 5n} {vdd}
+ {trow + late*cycle} {vdd} {trow + late*cycle + 5n} 0)
Vazb_long azbs_long 0 pwl(0 0 1u 0 1.005u {vdd} {trow} {vdd} {trow + 5n} 0
+ {trow + late*cycle} 0 {trow + late*cycle + 5n} {vdd})

* Ramp: reset at the previous row's end, then the new row's pre-ramp from cycle 40 to 100 and park
Vramp ramps 0 pwl(0 {vpark} 1.5u {vpark} 1.52u {v0} {trow + 40*cycle} {v0} {trow + 100*cycle} {vpark})

* Pixel lines: a bright previous row leaves its line 1 V below reset until the new row's reset
* level returns in the first 50 cycles; a dark one stays at reset.
Vpix_bright pixs_bright 0 pwl(0 {vreset} 1.5u {vreset} 2u {vreset - bright} {trow} {vreset - bright}
+ {trow + 50*cycle} {vreset})
Vpix_dark pixs_dark 0 {vreset}

* Four columns, each with its own bias, line and ramp resistor, so that the release of one moves
* nothing that another holds.
Iref_bs vdd iref_bs 2u
Xbias_bs vdd 0 iref_bs vbr_bs vbrc_bs vbp_bs vbpc_bs bias_gen
Raz_bs azs_short az_bs 1k
Razb_bs azbs_short azb_bs 1k
Rpix_bs pixs_bright pix_bs 5k
XCline_bs pix_bs 0 cap_cmim w=36.5u l=36.5u mm_ok=0
Rramp_bs ramps ramp_bs 200
Xbs vdd vddl 0 0 vbp_bs vbpc_bs pix_bs ramp_bs az_bs azb_bs cmp_bs col_core
Ccmp_bs cmp_bs 0 5f

Iref_bl vdd iref_bl 2u
Xbias_bl vdd 0 iref_bl vbr_bl vbrc_bl vbp_bl vbpc_bl bias_gen
Raz_bl azs_long az_bl 1k
Razb_bl azbs_long azb_bl 1k
Rpix_bl pixs_bright pix_bl 5k
XCline_bl pix_bl 0 cap_cmim w=36.5u l=36.5u mm_ok=0
Rramp_bl ramps ramp_bl 200
Xbl vdd vddl 0 0 vbp_bl vbpc_bl pix_bl ramp_bl az_bl azb_bl cmp_bl col_core
Ccmp_bl cmp_bl 0 5f

Iref_ds vdd iref_ds 2u
Xbias_ds vdd 0 iref_ds vbr_ds vbrc_ds vbp_ds vbpc_ds bias_gen
Raz_ds azs_short az_ds 1k
Razb_ds azbs_short azb_ds 1k
Rpix_ds pixs_dark pix_ds 5k
XCline_ds pix_ds 0 cap_cmim w=36.5u l=36.5u mm_ok=0
Rramp_ds ramps ramp_ds 200
Xds vdd vddl 0 0 vbp_ds vbpc_ds pix_ds ramp_ds az_ds azb_ds cmp_ds col_core
Ccmp_ds cmp_ds 0 5f

Iref_dl vdd iref_dl 2u
Xbias_dl vdd 0 iref_dl vbr_dl vbrc_dl vbp_dl vbpc_dl bias_gen
Raz_dl azs_long az_dl 1k
Razb_dl azbs_long azb_dl 1k
Rpix_dl pixs_dark pix_dl 5k
XCline_dl pix_dl 0 cap_cmim w=36.5u l=36.5u mm_ok=0
Rramp_dl ramps ramp_dl 200
Xdl vdd vddl 0 0 vbp_dl vbpc_dl pix_dl ramp_dl az_dl azb_dl cmp_dl col_core
Ccmp_dl cmp_dl 0 5f

.control
set num_threads=1
save v(xbs.inp) v(xbs.inn) v(xbl.inp) v(xbl.inn) v(xds.inp) v(xds.inn) v(xdl.inp) v(xdl.inn)
let stop = trow + (late + 10)*cycle
tran 1n $&stop 0 5n

* stored difference of each column just before its own release
let short_at = trow + (release - before)*cycle
let long_at = trow + (late - before)*cycle
let d_bs = v(xbs.inp) - v(xbs.inn)
let d_bl = v(xbl.inp) - v(xbl.inn)
let d_ds = v(xds.inp) - v(xds.inn)
let d_dl = v(xdl.inp) - v(xdl.inn)
meas tran bs find d_bs at=$&short_at
meas tran bl find d_bl at=$&long_at
meas tran ds find d_ds at=$&short_at
meas tran dl find d_dl at=$&long_at

* the product's release against the long one, after each previous row
let bright_lsb = (bs - bl)/gain_pix/lsb_half
let dark_lsb = (ds - dl)/gain_pix/lsb_half
let error_lsb = bright_lsb
if abs(dark_lsb) > abs(bright_lsb)
  let error_lsb = dark_lsb
end

* what the previous row leaves in the stored level, at each release
let memory_lsb = (bs - ds)/gain_pix/lsb_half
let memory_long_lsb = (bl - dl)/gain_pix/lsb_half
echo "bright_lsb = $&bright_lsb"
echo "dark_lsb = $&dark_lsb"
echo "error_lsb = $&error_lsb"
echo "memory_lsb = $&memory_lsb"
echo "memory_long_lsb = $&memory_long_lsb"
.endc
.end
