* col_core: column comparator core with its input capacitors and auto-zero switches
.subckt col_core vdd vddl vss vss_quiet vbp vbpc pix ramp az azb cmp

* C1, pixel to inp, four 0.5 pF units
XC1A inp pix cap_cmim w=18.2u l=18.2u
XC1B inp pix cap_cmim w=18.2u l=18.2u
XC1C inp pix cap_cmim w=18.2u l=18.2u
XC1D inp pix cap_cmim w=18.2u l=18.2u

* C2, ramp to inp
XC2A inp ramp cap_cmim w=18.2u l=18.2u
XC2B inp ramp cap_cmim w=18.2u l=18.2u
XC2C inp ramp cap_cmim w=18.2u l=18.2u
XC2D inp ramp cap_cmim w=18.2u l=18.2u

* C3, inn hold, eight units on their own quiet return
XC3A inn vss_quiet cap_cmim w=18.2u l=18.2u
XC3B inn vss_quiet cap_cmim w=18.2u l=18.2u
XC3C inn vss_quiet cap_cmim w=18.2u l=18.2u
XC3D inn vss_quiet cap_cmim w=18.2u l=18.2u
XC3E inn vss_quiet cap_cmim w=18.2u l=18.2u
XC3F inn vss_quiet cap_cmim w=18.2u l=18.2u
XC3G inn vss_quiet cap_cmim w=18.2u l=18.2u
XC3H inn vss_quiet cap_cmim w=18.2u l=18.2u

* auto-zero switches, L for leakage below 20 pA at 105 C
XSP dp az inp vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN dn az inn vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* half-size dummies on the held side
XDP inp azb inp vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDN inn azb inn vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* comparator chain
XPRE vdd vss vbp vbpc inp inn dp dn comp_pre
XCS vdd vss vbp vbpc dp out comp_cs
XLS vdd vddl vss out cmp ls_down

.ends col_core
