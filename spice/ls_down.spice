* ls_down: comparator output to vddl logic level
.subckt ls_down vdd vddl vss in out

* edge sharpener on vdd
* comp_cs's output crosses slowly, so this stage conducts through at every flip. Long and narrow
* devices hold that current to about 5 uA a column at tt and 8 uA fast and cold, where a
* 1.2u/0.45u stage drew 64 to 111 uA and 255 columns flipping together bounced the rails.
XMP1 mid in vdd vdd sg13_hv_pmos w=0.6u l=3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1 mid in vss vss sg13_hv_nmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output inverter on vddl
* The PMOS sees only vddl of gate drive. It is kept narrow, because 255 columns raising their cmp
* lines at once draw its peak current from vddl and return it through the lines' capacitance to vss.
XMP2 out mid vddl vddl sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 out mid vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends ls_down
