* ls_up: 1.2 V to 3.3 V cross-coupled level shifter, output sized for a 3 pF line
.subckt ls_up vdd vddl vss in out

* input complement on vddl
XMN0 inb in vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP0 inb in vddl vddl sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pull-downs, wide for the small overdrive at 1.08 V and -40 C
XMN1 x in vss vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2 y inb vss vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* cross-coupled loads, long so the pull-downs win at fast_hot
XMP1 x y vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2 y x vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output buffer, taper of about 8
XMN3 yb y vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP3 yb y vdd vdd sg13_hv_pmos w=7u l=0.45u ng=2 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XMN4 out yb vss vss sg13_hv_nmos w=24u l=0.45u ng=6 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XMP4 out yb vdd vdd sg13_hv_pmos w=56u l=0.45u ng=14 as=19.04p ad=19.04p ps=112.68u pd=112.68u
* wire loads
XWX x vss cparasitic c=5f
XWY y vss cparasitic c=5f
XWYB yb vss cparasitic c=5f

.ends ls_up
