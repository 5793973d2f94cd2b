bias_settle: ramp path from power-up, ramp current and column bias against their settled values
.include $ROOT/benches/ramp_load.spice

* supplies rising from zero in 1 us, reference on from the start
* ramp_gen has a supply of its own, so its supply current is the ramp current.
Vdd vdd 0 PWL(0 0 1u {vdd})
Vgen vdd_gen 0 PWL(0 0 1u {vdd})
Iref vdd iref 2u

* both branches steered onto vrc, which the reset switch holds at 0 V
Vctl ctl_src 0 PWL(0 0 1u {vdd})
Rrst ctl_src rst 1k
Ren ctl_src en 1k
Rrng ctl_src rng 1k

* ramp path, the buffer's gates on vbr and vbrc
Xbias vdd 0 iref vbr vbrc vbp vbpc bias_gen
Xgen vdd_gen 0 vbr vbrc rng en rst vrc ramp_gen
Xbuf vdd 0 vbr vbrc vrc ramp ramp_buf
Xload ramp 0 ramp_load

* the columns' bias lines with the gates of 256 columns: 512 tail units and 256 comp_cs loads,
* each with its cascode
Xcol_units col_x vbp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=768 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok=0
Xcol_cascodes 0 vbpc col_x vdd sg13_hv_pmos w=4u l=1u ng=1 m=768 as=1.36p ad=1.36p ps=8.68u pd=8.68u mm_ok=0

.option noopiter

.control
set num_threads=1
save v(vbr) v(vbrc) v(vbp) v(vbpc) i(vgen)
tran 100n 500u 0 200n

* settled values at the end, then the last moment each is further off than its criterion
* 1e-4 of the ramp current is 0.1 LSB at the end of the 1024-code signal ramp.
let ramp_current = -i(vgen)
let length_all = length(ramp_current)
let current_end = ramp_current[length_all - 1]
let current_error = abs(ramp_current/current_end - 1)
meas tran ramp_settle when current_error=1e-4 cross=last
let vbp_error = abs(v(vbp) - v(vbp)[length_all - 1])
let vbpc_error = abs(v(vbpc) - v(vbpc)[length_all - 1])
meas tran vbp_settle when vbp_error=1m cross=last
meas tran vbpc_settle when vbpc_error=1m cross=last
let ramp_settle_us = 1e6*ramp_settle
let column_settle_us = 1e6*vbp_settle
if vbpc_settle > vbp_settle
  let column_settle_us = 1e6*vbpc_settle
end
let current_end_ua = 1e6*current_end
echo "current_end_ua = $&current_end_ua"
echo "ramp_settle_us = $&ramp_settle_us"
echo "column_settle_us = $&column_settle_us"

* the same at 10 us, to check that the end of the run is settled
meas tran current_late find current_error at=490u
let late_ppm = 1e6*current_late
echo "late_ppm = $&late_ppm"
.endc
.end
