* comp_cs: band-limited common-source second stage
.subckt comp_cs vdd vss vbp vbpc in out

* 5% wider than diode plus cross device, so out rests low at auto-zero
XMN1 out in vss vss sg13_hv_nmos w=3.75u l=4u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u

* cascoded 2 uA load, keeps the output swing off vbp
XMP1 xl vbp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 out vbpc xl vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Clamp: once the input device lets go, out stops one gate voltage above vbpc and the load's 2 uA
* flows on to vss. The load's cascode never leaves saturation, so its source and the load's gate
* charge stay put. Switched off instead, the loads of a whole row threw enough charge onto the
* shared vbp to move every column's decision by up to 0.9 LSB. Two 4u halves for the layout.
XMCL1 vss vbpc out vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCL2 vss vbpc out vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* band limit on the first stage output, pole near 1.5 MHz
XCB in vss cap_cmim w=11.5u l=11.5u

.ends comp_cs
