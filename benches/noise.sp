noise: column core released at its decision point, .noise referred to the pixel input

* The decision is taken where dp crosses comp_cs's trip point, with inp back at its auto-zero level.
* ngspice's devices are silent in transient, so this is an estimate from .noise at that operating
* point: the output noise at dp (the node comp_cs decides on, after the band-limiting pole) over the
* DC gain from the pixel to dp. The two decisions of a row are at most 13 us apart and the auto-zero
* sample cancels between them, so the spectrum is weighted by |1 - exp(-j 2 pi f 13 us)|^2.
* The noise of comp_cs itself, divided by the first stage gain, is left out.

.param vreset=2.0 vpark=1.2586

.include $ROOT/spice/col_core.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Iref vdd iref 2u
Xbias vdd 0 iref vbr vbrc vbp vbpc bias_gen

* auto-zero level first, then released
Vaz azs 0 {vdd}
Vazb azbs 0 0
Raz azs az 1k noisy=0
Razb azbs azb 1k noisy=0

* pixel line and ramp, bench impedances kept silent
Vpix pixs 0 {vreset} ac 1
Rpix pixs pix 5k noisy=0
XCline pix 0 cap_cmim w=36.5u l=36.5u mm_ok=0
Vramp ramps 0 {vpark}
Rramp ramps ramp 200 noisy=0

Xcore vdd vddl 0 0 vbp vbpc pix ramp az azb cmp col_core
Ccmp cmp 0 5f

* DC hold of the released inputs at their auto-zero levels, silent and far below any signal band
Vholdp holdp 0 0
Vholdn holdn 0 0
Rholdp holdp xcore.inp 1e10 noisy=0
Rholdn holdn xcore.inn 1e10 noisy=0

.control
set num_threads=1
set tcds = 13e-6

* auto-zero levels
op
let vinp = v(xcore.inp)
let vinn = v(xcore.inn)
alter vholdp dc = vinp
alter vholdn dc = vinn
alter vaz dc = 0
alter vazb dc = $&vdd

* gain from the pixel to dp at low frequency, and the band limit
ac dec 40 1k 100meg
let gain_ac = abs(v(xcore.dp)[0])
set gain = "$&gain_ac"
echo "gain_pix_dp = $gain"
let response = abs(v(xcore.dp))/gain_ac
meas ac bw_hz when response=0.7071 fall=1
let bw_mhz = bw_hz/1e6
echo "bw_mhz = $&bw_mhz"

noise v(xcore.dp) vpix dec 40 100 1g
setplot noise1
let f = frequency
let weight = 4*sin(pi*f*$tcds)^2
let psd = weight * onoise_spectrum^2 / $gain^2
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let area = mean(0.5*(psd[1,n-1] + psd[0,n-2])*df)*(n-1)
let vn = 1e3*sqrt(area)
let psd1 = onoise_spectrum^2 / $gain^2
let area1 = mean(0.5*(psd1[1,n-1] + psd1[0,n-2])*df)*(n-1)
let vn1 = 1e3*sqrt(area1)
echo "vn_mv = $&vn"
echo "vn_decision_mv = $&vn1"
rusage totcputime
.endc
.end
