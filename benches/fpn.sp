fpn: column core, ramp windows around both crossings, 1.0 V range, 0.8 V swing

* range and row
.param lsb=0.977m swing=0.8
.param v0=1.2 vpark={v0+60*lsb} vjump={v0+swing+20*lsb} vreset=2.0
.param tr0=1.3u tj=4.0u

.include $ROOT/spice/col_core.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Iref vdd iref 2u
Xbias vdd 0 iref vbr vbrc vbp vbpc bias_gen

* auto-zero drive, as from ls_up
Vaz azs 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Vazb azbs 0 pwl(0 0 1u 0 1.005u {vdd})
Raz azs az 1k
Razb azbs azb 1k

* pixel line: source, 5 kohm and 2 pF
Vpix pixs 0 pwl(0 {vreset} 3.1u {vreset} 3.2u {vreset-swing} 17.0u {vreset-swing} 17.1u {vreset})
Rpix pixs pix 5k
XCline pix 0 cap_cmim w=36.5u l=36.5u mm_ok=0

* ramp through the buffer output impedance: park, reset ramp, signal window, park
Vramp ramps 0 pwl(0 {vpark} 1.2u {vpark} 1.22u {v0} {tr0} {v0} {tr0+1.68u} {v0+168*lsb} {tr0+1.7u} {v0}
+ {tj} {v0} {tj+20n} {vjump} {tj+1.52u} {vjump+150*lsb} {tj+1.54u} {v0} 17.0u {v0} 17.02u {vpark})
Rramp ramps ramp 200

* window marks for the measurement: 1 reset, 2 signal
Vwin win 0 pwl(0 0 {tr0} 0 {tr0+1n} 1 {tr0+1.7u} 1 {tr0+1.701u} 0 {tj} 0 {tj+1n} 2 {tj+1.54u} 2 {tj+1.541u} 0)
Rwin win 0 1meg

Xcore vdd vddl 0 0 vbp vbpc pix ramp az azb cmp col_core
Ccmp cmp 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmp) v(ramps) v(win) v(vddl) v(xcore.inp) v(xcore.inn)
tran 1n 18u 0 5n
wrdata fpn_wave.txt v(cmp) v(ramps) v(win) v(vddl) v(xcore.inp) v(xcore.inn)
rusage totcputime
.endc
.end
