ramp_inl: ramp path in the 1.0 V range, ramped on past a 1.0 V span at the ramp line
.include $ROOT/benches/ramp_load.spice

* supplies and reference
VDD vdd 0 {vdd}
IREF vdd iref 2u

* controls, 1 ns edges through 1 kohm
VRST rst_src 0 PWL(0 {vdd} 100n {vdd} 101n 0)
VEN en_src 0 PWL(0 0 150n 0 151n {vdd})
VRNG rng_src 0 {vdd}
RRST rst_src rst 1k
REN en_src en 1k
RRNG rng_src rng 1k

* ramp path
XBIAS vdd 0 iref vbr vbrc vbp vbpc bias_gen
XGEN vdd 0 vbr vbrc rng en rst vrc ramp_gen
XBUF vdd 0 vbr vbrc vrc ramp ramp_buf
XLOAD ramp 0 ramp_load

* Ramp on for 1800 codes after the 40-code lead. The 1.0 V span takes about 1140 codes with the
* 1.1x cap corner, and the rest leaves room for a follower with a lower gain.
* Plain Newton can stop on a false operating point with the bias filter unsettled, so go
* straight to gmin stepping.
.option noopiter

.control
set wr_singlescale
set wr_vecnames
save v(ramp) v(vrc) v(en) v(vbr) v(vbrc)
tran 10n 18.6u
wrdata ramp_inl.dat v(ramp) v(vrc) v(en) v(vbr) v(vbrc)
.endc
.end
