* comp_pre: first comparator stage, PMOS pair on diode and cross-coupled NMOS loads
.subckt comp_pre vdd vss vbp vbpc inp inn dp dn

* tail, two 2 uA units with their cascodes
XMT1 xt vbp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT2 xt vbp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC1 cs vbpc xt vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC2 cs vbpc xt vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair, weak inversion for gm, own well on cs
XMI1 dp inp cs cs sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMI2 dn inn cs cs sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* diode loads, long L for a low gm
XMD1 dp dp vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2 dn dn vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross-coupled pair at 0.775 of the diodes, so no hysteresis
XMX1 dp dn vss vss sg13_hv_nmos w=1.55u l=4u ng=1 as=0.527p ad=0.527p ps=3.78u pd=3.78u
XMX2 dn dp vss vss sg13_hv_nmos w=1.55u l=4u ng=1 as=0.527p ad=0.527p ps=3.78u pd=3.78u
* wire loads
XWCS cs vss cparasitic c=5f
XWXT xt vss cparasitic c=5f

.ends comp_pre
