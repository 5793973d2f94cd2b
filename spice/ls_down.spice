* ls_down: comparator output to vddl logic level
.subckt ls_down vdd vddl vss in out

* edge sharpener on vdd
XMP1 mid in vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN1 mid in vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output inverter on vddl, wide PMOS since it sees only vddl of gate drive at -40 C
XMP2 out mid vddl vddl sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN2 out mid vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* wire load
XWMID mid vss cparasitic c=2f

.ends ls_down
