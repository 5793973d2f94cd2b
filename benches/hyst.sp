hyst: column core released, slow ramp up and down across the trip point at three slopes

* 1.0 V range park level; sweeps of 12 mV around the trip at 0.25, 0.5 and 1 mV/us
.param lsb=0.977m v0=1.2 vpark={v0+60*lsb} vlow={vpark-3.5m} vhigh={vpark+8.5m} vreset=2.0
.param t1=1.2u t2={t1+48u} t3={t2+48u} t4={t3+24u} t5={t4+24u} t6={t5+12u} t7={t6+12u}
* t7 is 169.2 us, the stop time below

.include $ROOT/spice/col_core.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Iref vdd iref 2u
Xbias vdd 0 iref vbr vbrc vbp vbpc bias_gen

* auto-zero, then released
Vaz azs 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Vazb azbs 0 pwl(0 0 1u 0 1.005u {vdd})
Raz azs az 1k
Razb azbs azb 1k

* pixel line held at reset
Vpix pixs 0 {vreset}
Rpix pixs pix 5k
XCline pix 0 cap_cmim w=36.5u l=36.5u mm_ok=0

* ramp: down to the sweep start, then up and down three times
Vramp ramps 0 pwl(0 {vpark} 1.1u {vpark} {t1} {vlow} {t2} {vhigh} {t3} {vlow}
+ {t4} {vhigh} {t5} {vlow} {t6} {vhigh} {t7} {vlow})
Rramp ramps ramp 200

* sweep marks for the measurement
Vwin win 0 pwl(0 0 {t1} 0 {t1+1n} 1 {t2} 1 {t2+1n} 2 {t3} 2 {t3+1n} 3 {t4} 3 {t4+1n} 4 {t5} 4
+ {t5+1n} 5 {t6} 5 {t6+1n} 6 {t7} 6)
Rwin win 0 1meg

Xcore vdd vddl 0 0 vbp vbpc pix ramp az azb cmp col_core
Ccmp cmp 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmp) v(ramps) v(win) v(vddl)
tran 2n 169.2u 0 20n
wrdata hyst_wave.txt v(cmp) v(ramps) v(win) v(vddl)
rusage totcputime
.endc
.end
