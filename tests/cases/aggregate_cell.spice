* two-level cell for the aggregate generator's test
.subckt leaf a b vss
XM1 a b vss vss sg13_hv_nmos w=2u l=1u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1 a vss cap_cmim w=18u l=18u
XW1 b vss cparasitic c=2f
.ends leaf
.subckt top a b vss
X1 a b vss leaf
XM2 b a vss vss sg13_hv_pmos w=1u l=1u m=2
.ends top
