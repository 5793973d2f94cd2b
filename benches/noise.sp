noise: column core released at its decision point, .noise referred to the pixel input

* The decision is taken where comp_cs's output crosses the switching threshold of ls_down. The
* released inputs are held there at DC, and the noise at comp_cs's output is referred to the pixel.
* ngspice's devices are silent in transient, so this is an estimate from .noise at that operating
* point. The two decisions of a row are at most 13 us apart and the auto-zero sample cancels
* between them, so the spectrum over both is weighted by |1 - exp(-j 2 pi f 13 us)|^2.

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

* DC hold of the released inputs, open during auto-zero
* An inductor holds each input exactly at DC and is open far below the noise band (it resonates
* with the input capacitance near 2.5 Hz). A resistor of 1e10 ohm let the solver leave inp
* uncertain by about 1 mV, which at this gain put the output anywhere between the rails.
Vholdp holdp 0 0
Vholdn holdn 0 0
Rholdp holdp holdp_l 1e12 noisy=0
Rholdn holdn holdn_l 1e12 noisy=0
Lholdp holdp_l xcore.inp 1e9
Lholdn holdn_l xcore.inn 1e9

* a spare ls_down for its switching threshold
Vthreshold threshold_in 0 0
Xthreshold vdd vddl 0 threshold_in threshold_out ls_down

.control
set num_threads=1
set tcds = 13e-6

* Scalars are kept in the const plot, which every later plot can read.
* auto-zero levels
op
let inp_az = v(xcore.inp)
let inn_az = v(xcore.inn)
let supply_op = v(vdd)
set plotname = $curplot
setplot const
let vinp = {$plotname}.inp_az
let vinn = {$plotname}.inn_az
let supply = {$plotname}.supply_op

* switching threshold of ls_down: its first stage's input equal to its output
dc vthreshold 0 $&supply 1m
meas dc threshold when v(xthreshold.mid)=v(threshold_in)
set plotname = $curplot
setplot const
let vm = {$plotname}.threshold

* released
alter rholdp = 1m
alter rholdn = 1m
alter vholdn dc = vinn
alter vaz dc = 0
alter vazb dc = supply

* decision point: inp swept until comp_cs's output sits at the threshold (out rises with inp)
* A sweep carries each point over to the next. An op from scratch at this gain can fall back to
* a transient op and land off the threshold.
let low = vinp - 20m
let high = vinp + 20m
dc vholdp $&low $&high 5u
meas dc decision when v(xcore.out)=$&vm cross=1
set plotname = $curplot
setplot const
let middle = {$plotname}.decision
alter vholdp dc = middle
op
let out_error = v(xcore.out) - vm
let inp_offset_mv = 1e3*(v(xcore.inp) - vinp)
echo "vm = $&vm"
echo "out_error = $&out_error"
echo "inp_offset_mv = $&inp_offset_mv"
if abs(out_error) > 10m
  echo "Error: comp_cs's output is $&out_error V off the threshold at the decision point"
end

* gains from the pixel to dp and to comp_cs's output, on the noise analysis' frequencies
ac dec 40 100 1g
set acplot = $curplot
let gain_out = mag(v(xcore.out))
let gain_dp = mag(v(xcore.dp))
let band = gain_dp/gain_dp[0]
let gain_pix_out = gain_out[0]
let gain_pix_dp = gain_dp[0]
echo "gain_pix_out = $&gain_pix_out"
echo "gain_pix_dp = $&gain_pix_dp"
meas ac bw_dp_hz when band=0.7071 fall=1
let band_out = gain_out/gain_out[0]
meas ac bw_out_hz when band_out=0.7071 fall=1

* noise at dp, which holds comp_pre's noise alone with the band limit on it
noise v(xcore.dp) vpix dec 40 100 1g
setplot previous
set dpplot = $curplot

* The output is a near-integrator whose small-signal pole (about 0.1 MHz) lies far below the rate
* at which it crosses the threshold, so the DC gain alone would refer too narrow a band to the
* pixel. The output noise is referred to the pixel through the gain at each frequency instead.
* What exceeds comp_pre's share is comp_cs's own noise (with ls_down's kick-back), and it is
* taken over the band of dp, the comparator's band limit.
noise v(xcore.out) vpix dec 40 100 1g
setplot previous
let f = frequency
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let first = {$dpplot}.onoise_spectrum^2 / {$acplot}.gain_dp^2
let second = onoise_spectrum^2 / {$acplot}.gain_out^2 - first
let psd1 = (first + second*{$acplot}.band^2) * {$acplot}.band^2
let psd = 4*sin(pi*f*$tcds)^2 * psd1
let vn_decision_mv = 1e3*sqrt(mean(0.5*(psd1[1,n-1] + psd1[0,n-2])*df)*(n-1))
let vn_mv = 1e3*sqrt(mean(0.5*(psd[1,n-1] + psd[0,n-2])*df)*(n-1))

* shares over both decisions, and the output noise over the DC gain alone for comparison
let psd_pre = 4*sin(pi*f*$tcds)^2 * first * {$acplot}.band^2
let vn_comp_pre_mv = 1e3*sqrt(mean(0.5*(psd_pre[1,n-1] + psd_pre[0,n-2])*df)*(n-1))
let psd_dc = 4*sin(pi*f*$tcds)^2 * onoise_spectrum^2 / {$acplot}.gain_pix_out^2
let vn_dc_gain_mv = 1e3*sqrt(mean(0.5*(psd_dc[1,n-1] + psd_dc[0,n-2])*df)*(n-1))
echo "vn_comp_pre_mv = $&vn_comp_pre_mv"
echo "vn_dc_gain_mv = $&vn_dc_gain_mv"
echo "vn_decision_mv = $&vn_decision_mv"
echo "vn_mv = $&vn_mv"
rusage totcputime
.endc
.end
