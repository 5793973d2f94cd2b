* comp_pre: first comparator stage, PMOS pair on diode and cross-coupled NMOS loads
.subckt comp_pre vdd vss vbp vbpc inp inn dp dn

* tail, two 2 uA units with their cascodes
XMT1 xt vbp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT2 xt vbp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC1 cs vbpc xt vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC2 cs vbpc xt vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair, weak inversion for gm, own well on cs; each side is two 10u halves
* (20u ng=2 before), so the layout can place them A B B A
XMI1A dp inp cs cs sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI1B dp inp cs cs sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI2A dn inn cs cs sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMI2B dn inn cs cs sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* diode loads, long L for a low gm; halves of the 2u devices, for A B B A
XMD1A dp dp vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD1B dp dp vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2A dn dn vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2B dn dn vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cross-coupled pair at 0.775 of the diodes, so no hysteresis; halves of the 1.55u devices
XMX1A dp dn vss vss sg13_hv_nmos w=0.775u l=4u ng=1 as=0.2635p ad=0.2635p ps=2.23u pd=2.23u
XMX1B dp dn vss vss sg13_hv_nmos w=0.775u l=4u ng=1 as=0.2635p ad=0.2635p ps=2.23u pd=2.23u
XMX2A dn dp vss vss sg13_hv_nmos w=0.775u l=4u ng=1 as=0.2635p ad=0.2635p ps=2.23u pd=2.23u
XMX2B dn dp vss vss sg13_hv_nmos w=0.775u l=4u ng=1 as=0.2635p ad=0.2635p ps=2.23u pd=2.23u

.ends comp_pre
