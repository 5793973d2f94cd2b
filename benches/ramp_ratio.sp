ramp_ratio: ramp path, a short ramp in each range, for the slope ratio
.include $ROOT/benches/ramp_load.spice

* supplies and reference
VDD vdd 0 {vdd}
IREF vdd iref 2u

* controls, 1 ns edges through 1 kohm
* 1.0 V range: reset until 100 ns, ramp from 150 ns to 1.6 us
* 0.5 V range: reset from 1.7 us to 2.0 us, ramp from 2.05 us to the end
VRST rst_src 0 PWL(0 {vdd} 100n {vdd} 101n 0 1.7u 0 1.701u {vdd} 2.0u {vdd} 2.001u 0)
VEN en_src 0 PWL(0 0 150n 0 151n {vdd} 1.6u {vdd} 1.601u 0 2.05u 0 2.051u {vdd})
VRNG rng_src 0 PWL(0 {vdd} 1.75u {vdd} 1.751u 0)
RRST rst_src rst 1k
REN en_src en 1k
RRNG rng_src rng 1k

* ramp path
XBIAS vdd 0 iref vbr vbrc vbp vbpc bias_gen
XGEN vdd 0 vbr vbrc rng en rst vrc ramp_gen
XBUF vdd 0 vbr vbrc vrc ramp ramp_buf
XLOAD ramp 0 ramp_load

* Plain Newton can stop on a false operating point with the bias filter unsettled, so go
* straight to gmin stepping.
.option noopiter

.control
set wr_singlescale
set wr_vecnames
save v(ramp) v(vrc) v(en) v(rng) v(vbr)
tran 10n 3.5u
wrdata ramp_ratio.dat v(ramp) v(vrc) v(en) v(rng) v(vbr)
.endc
.end
