stab_az: auto-zero loop gain of the column core, differential mode

* We break the loop at the input pair's gates by two-port algebra, so nothing is put into the loop
* and a wiring slip in col_core shows up here. Copy a takes a differential test current at inp/inn,
* copy b at dp/dn, on one shared operating point. From the two ports' admittances, Y21 - Y12 is the
* pair's transconductance and the reciprocal part is the return path with it removed; their product
* is the loop gain. At tt it agrees with an inductor-broken copy of the loop within 3 deg.

.include $ROOT/spice/col_core.spice
.include $ROOT/spice/bias_gen.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Iref vdd iref 2u
Xbias vdd 0 iref vbr vbrc vbp vbpc bias_gen

* auto-zero held on
Vaz azs 0 {vdd}
Vazb azbs 0 0
Raz azs az 1k
Razb azbs azb 1k

* pixel line and ramp at the park level
Vpix pixs 0 2.0
Rpix pixs pix 5k
XCline pix 0 cap_cmim w=36.5u l=36.5u mm_ok=0
Vramp ramps 0 1.2586
Rramp ramps ramp 200

Xa vdd vddl 0 0 vbp vbpc pix ramp az azb cmpa col_core
Xb vdd vddl 0 0 vbp vbpc pix ramp az azb cmpb col_core
Ca cmpa 0 5f
Cb cmpb 0 5f

* differential test currents
Ia1 0 xa.inp dc 0 ac 1
Ia2 xa.inn 0 dc 0 ac 1
Ib1 0 xb.dp dc 0 ac 1
Ib2 xb.dn 0 dc 0 ac 1

.control
set num_threads=1
ac dec 40 10 1g

* two-port impedances, then admittances
let z11 = v(xa.inp) - v(xa.inn)
let z21 = v(xa.dp) - v(xa.dn)
let z12 = v(xb.inp) - v(xb.inn)
let z22 = v(xb.dp) - v(xb.dn)
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det

* loop gain: transconductance times the reciprocal return path
let gain = (y21 - y12) * (-y12/(y11*y22 - y12*y12))
let mag = db(gain)
let phase = 180*cph(gain)/pi
let dc_db = mag[0]
let dc_phase = phase[0]
echo "lg_dc_db = $&dc_db"

* A loop without gain never crosses unity, so it has no margin: both measures then fail, keep
* the value set here, and no pm_deg is printed.
let ugf_hz = -1
meas ac ugf_hz when mag=0 fall=1
meas ac phase_ugf find phase when mag=0 fall=1

* phase margin from the phase at unity gain relative to the phase at DC; a loop whose DC phase
* is near 180 deg feeds back positively, and its margin comes out negative
if ugf_hz > 0
  let turn = phase_ugf - dc_phase
  if abs(dc_phase) > 90
    let pm = turn
  else
    let pm = 180 + turn
  end
  let ugf_mhz = ugf_hz/1e6
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm"
end
.endc
.end
