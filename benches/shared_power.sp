shared_power: ramp path and bias through one row, supply power and its share per column
.include $ROOT/benches/ramp_load.spice

* analog supply, and the 2 uA reference on a source of its own
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IREF vref iref 2u

* row controls as the sequencer drives them, 1.0 V range, 1024-code signal window
.param cycle = 10n
VRST rst_src 0 PWL(0 {vdd} {40*cycle} {vdd} {40*cycle + 1n} 0
+ {210*cycle} 0 {210*cycle + 1n} {vdd} {250*cycle} {vdd} {250*cycle + 1n} 0
+ {418*cycle} 0 {418*cycle + 1n} {vdd} {628*cycle} {vdd} {628*cycle + 1n} 0
+ {1692*cycle} 0 {1692*cycle + 1n} {vdd})
VEN en_src 0 PWL(0 0 {40*cycle} 0 {40*cycle + 1n} {vdd} {100*cycle} {vdd} {100*cycle + 1n} 0
+ {250*cycle} 0 {250*cycle + 1n} {vdd} {418*cycle} {vdd} {418*cycle + 1n} 0
+ {628*cycle} 0 {628*cycle + 1n} {vdd} {1692*cycle} {vdd} {1692*cycle + 1n} 0)
VRNG rng_src 0 {vdd}
RRST rst_src rst 1k
REN en_src en 1k
RRNG rng_src rng 1k

* ramp path, loaded as 256 columns
XBIAS vdd 0 iref vbr vbrc vbp vbpc bias_gen
XGEN vdd 0 vbr vbrc rng en rst vrc ramp_gen
XBUF vdd 0 vbr vbrc vrc ramp ramp_buf
XLOAD ramp 0 ramp_load

* Plain Newton can stop on a false operating point with the bias filter unsettled, so go
* straight to gmin stepping.
.option noopiter

.control
save v(vdd) i(vdd) v(vref) i(vref) v(ramp)
tran 10n 17u
let p = -v(vdd)*i(vdd) - v(vref)*i(vref)
meas tran p_row avg p from=0 to=17u
let p_uw = 1e6*p_row
let p_column_uw = p_uw/256
echo "p_uw = $&p_uw"
echo "p_column_uw = $&p_column_uw"
.endc
.end
