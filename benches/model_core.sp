model_core: column core released, ramp windows at three slopes and one after a pixel step
.include $ROOT/spice/col_core.spice

* Windows A, B and C cross the reset level at the 1.0 V range's slope, half and an eighth of it,
* which gives the trip point and the delay against slope. Window D crosses at the full slope
* after the pixel line has fallen by swing, which gives the pixel's gain over the ramp's.
.param lsb = 0.9766m
.param slope = {lsb/10n}
.param v0 = 1.1
.param vpark = {v0 + 60*lsb}
.param vreset = 2.0
.param swing = 0.5
.param ta = 1.5u
.param tb = 3.5u
.param tc = 7.2u
.param td = 13.0u

* supplies and bias
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Iref vdd iref 2u
Xbias vdd 0 iref vbr vbrc vbp vbpc bias_gen

* auto-zero drive, as from ls_up, released at 1 us
Vaz azs 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Vazb azbs 0 pwl(0 0 1u 0 1.005u {vdd})
Raz azs az 1k
Razb azbs azb 1k

* pixel line: source, 5 kohm and 2 pF
Vpix pixs 0 pwl(0 {vreset} 12.3u {vreset} 12.32u {vreset-swing} 15.2u {vreset-swing} 15.22u {vreset})
Rpix pixs pix 5k
XCline pix 0 cap_cmim w=36.5u l=36.5u mm_ok=0

* ramp through the buffer's output impedance
Vramp ramps 0 pwl(0 {vpark} 1.25u {vpark} 1.27u {v0}
+ {ta} {v0} {ta + 168*lsb/slope} {v0 + 168*lsb} {ta + 168*lsb/slope + 20n} {v0}
+ {tb} {v0} {tb + 2*168*lsb/slope} {v0 + 168*lsb} {tb + 2*168*lsb/slope + 20n} {v0}
+ {tc} {v0} {tc + 20n} {v0 + 40*lsb} {tc + 20n + 8*60*lsb/slope} {v0 + 100*lsb} {tc + 40n + 8*60*lsb/slope} {v0}
+ {td} {v0} {td + 20n} {v0 + swing - 50m} {td + 20n + 250m/slope} {v0 + swing + 200m}
+ {td + 40n + 250m/slope} {v0})
Rramp ramps ramp 200

* window marks for the measurement: 1 to 4 for A to D
Vwin win 0 pwl(0 0 {ta} 0 {ta + 1n} 1 {tb - 1n} 1 {tb} 2 {tc - 1n} 2 {tc} 3 {td - 1n} 3 {td} 4 15.2u 4 15.201u 0)
Rwin win 0 1meg

Xcore vdd vddl 0 0 vbp vbpc pix ramp az azb cmp col_core
Ccmp cmp 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmp) v(ramp) v(pix) v(win) v(az) v(xcore.inp) v(xcore.inn)
tran 1n 15.4u 0 2n
wrdata model_core.dat v(cmp) v(ramp) v(pix) v(win) v(az) v(xcore.inp) v(xcore.inn)
.endc
.end
