power: column core through one conversion, comparator plus ls_down supply power

* 1.0 V range, 0.5 V swing, full-length ramps as in a row
.param lsb=0.977m swing=0.5
.param v0=1.2 vpark={v0+60*lsb} vreset=2.0
.param tr0=2.5u ts0=6.28u

.include $ROOT/spice/col_core.spice

* column supplies on their own sources, bias on its own
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vbias vddb 0 {vdd}
Iref vddb iref 2u
Xbias vddb 0 iref vbr vbrc vbp vbpc bias_gen

* row: park and auto-zero to 2.2 us, reset ramp, transfer, signal ramp to 16.92 us
Vaz azs 0 pwl(0 {vdd} 2.2u {vdd} 2.205u 0 16.95u 0 16.955u {vdd})
Vazb azbs 0 pwl(0 0 2.2u 0 2.205u {vdd} 16.95u {vdd} 16.955u 0)
Raz azs az 1k
Razb azbs azb 1k

Vpix pixs 0 pwl(0 {vreset} 4.3u {vreset} 4.4u {vreset-swing})
Rpix pixs pix 5k
XCline pix 0 cap_cmim w=36.5u l=36.5u mm_ok=0

Vramp ramps 0 pwl(0 {vpark} 2.4u {vpark} 2.42u {v0} {tr0} {v0} {tr0+1.68u} {v0+168*lsb} {tr0+1.7u} {v0}
+ {ts0} {v0} {ts0+10.64u} {v0+1064*lsb} {ts0+10.66u} {v0})
Rramp ramps ramp 200

Xcore vdd vddl 0 0 vbp vbpc pix ramp az azb cmp col_core
Ccmp cmp 0 5f

.control
set num_threads=1
tran 1n 17u 0 5n
let p = -v(vdd)*i(vdd) - v(vddl)*i(vddl)
meas tran p_idle avg p from=1u to=2u
meas tran p_conv avg p from=2.2u to=16.95u
meas tran p_peak max p from=2.2u to=16.95u
let p_idle_uw = 1e6*p_idle
let p_conv_uw = 1e6*p_conv
let p_uw = p_idle_uw
if p_conv_uw > p_idle_uw
  let p_uw = p_conv_uw
end
echo "p_idle_uw = $&p_idle_uw"
echo "p_conv_uw = $&p_conv_uw"
echo "p_uw = $&p_uw"
.endc
.end
