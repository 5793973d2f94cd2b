* ramp_buf: PMOS source follower in its own n-well driving the ramp line
.subckt ramp_buf vdd vss vbr vbrc vin ramp

* bias, 250 units of 2 uA
XMB1 xb vbr vdd vdd sg13_hv_pmos w=1000u l=4u ng=50 as=340p ad=340p ps=2000.68u pd=2000.68u
XMB2 ramp vbrc xb vdd sg13_hv_pmos w=1000u l=1u ng=50 as=340p ad=340p ps=2000.68u pd=2000.68u

* follower, n-well on its source; wide for gm of 5 to 6.5 mS, so C/gm stays under 50 ns on 270 pF
XMF vss vin ramp ramp sg13_hv_pmos w=1600u l=1u ng=80 as=544p ad=544p ps=3200.68u pd=3200.68u
* wire loads
XWIN vin vss cparasitic c=20f
XWXB xb vss cparasitic c=20f

.ends ramp_buf
