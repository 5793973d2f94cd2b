* flat extracted cell whose net r reaches capacitors alone, for the split along the ramp line
.subckt top r a b vss
X0 a b vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X1 a r cap_cmim l=18.2u w=18.2u
Cw0 r b 2.5e-15
Cw1 b vss 1.2f
.ends top
