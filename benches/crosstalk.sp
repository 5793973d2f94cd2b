crosstalk: middle column of the three-column tile, its neighbours at its own swing and then 0.8 V more

* The tile is run twice through alterparam: first every column at the middle's swing, then both
* neighbours brighter. The code's shift between the two runs is what the neighbours couple in.

* range and rows
.param lsb=0.977m swing=0.1 brighter=0
.param v0=1.2 vpark={v0+60*lsb} vjump={v0+swing+20*lsb} vreset=2.0
.param tr0=1.3u tj=4.0u
.param vlow={vreset-swing} vlow_side={vreset-swing-brighter}

.include $ROOT/spice/bias_gen.spice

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

* pixel lines: source, 5 kohm and 2 pF each
Vpix0 pixs0 0 pwl(0 {vreset} 3.1u {vreset} 3.2u {vlow_side} 17.0u {vlow_side} 17.1u {vreset})
Vpix1 pixs1 0 pwl(0 {vreset} 3.1u {vreset} 3.2u {vlow} 17.0u {vlow} 17.1u {vreset})
Vpix2 pixs2 0 pwl(0 {vreset} 3.1u {vreset} 3.2u {vlow_side} 17.0u {vlow_side} 17.1u {vreset})
Rpix0 pixs0 pix0 5k
Rpix1 pixs1 pix1 5k
Rpix2 pixs2 pix2 5k
XCline0 pix0 0 cap_cmim w=36.5u l=36.5u mm_ok=0
XCline1 pix1 0 cap_cmim w=36.5u l=36.5u mm_ok=0
XCline2 pix2 0 cap_cmim w=36.5u l=36.5u mm_ok=0

* ramp through the buffer output impedance: park, reset ramp, signal window, park
Vramp ramps 0 pwl(0 {vpark} 1.2u {vpark} 1.22u {v0} {tr0} {v0} {tr0+1.68u} {v0+168*lsb} {tr0+1.7u} {v0}
+ {tj} {v0} {tj+20n} {vjump} {tj+1.52u} {vjump+150*lsb} {tj+1.54u} {v0} 17.0u {v0} 17.02u {vpark})
Rramp ramps ramp 200

* window marks for the measurement: 1 reset, 2 signal
Vwin win 0 pwl(0 0 {tr0} 0 {tr0+1n} 1 {tr0+1.7u} 1 {tr0+1.701u} 0 {tj} 0 {tj+1n} 2 {tj+1.54u} 2 {tj+1.541u} 0)
Rwin win 0 1meg

Xtile vdd vddl 0 0 vbp vbpc pix0 pix1 pix2 ramp az azb cmp0 cmp1 cmp2 col_array3
Ccmp0 cmp0 0 5f
Ccmp1 cmp1 0 5f
Ccmp2 cmp2 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmp0) v(cmp1) v(cmp2) v(ramps) v(win) v(vddl)
tran 1n 18u 0 5n
wrdata crosstalk_same.txt v(cmp0) v(cmp1) v(cmp2) v(ramps) v(win) v(vddl)
alterparam brighter=0.8
reset
tran 1n 18u 0 5n
wrdata crosstalk_bright.txt v(cmp0) v(cmp1) v(cmp2) v(ramps) v(win) v(vddl)
rusage totcputime
.endc
.end
