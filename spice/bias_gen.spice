* bias_gen: 2 uA reference into two PMOS legs, ramp (vbr, vbrc) and columns (vbp, vbpc)
.subckt bias_gen vdd vss iref vbr vbrc vbp vbpc

* reference diode and sinks
XMN0 iref iref vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN1 nrc iref vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 nr iref vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN3 npc iref vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN4 vbp_d iref vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ramp leg: cascode gate diode, W/L a quarter of the unit for about 0.5 V across the unit
XMP1 nrc nrc vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ramp leg: unit source (2 uA) and its cascode, gate taken from the cascode drain
XMP2 xr nr vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3 nr nrc xr vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ramp leg filter, so column kicks and reference noise stay off the ramp
* About 0.95 Mohm into 3.7 pF of MIM plus about 15 pF of ramp_buf's gates on vbr, a time constant
* near 18 us. From power-up the ramp current needs 244 us (tt), 348 us (slow_cold) and 161 us
* (fast_hot) to come within 1e-4 of its final value, 0.1 LSB at the end of a 1024-code ramp, so
* the rows of the first 0.35 ms are not valid.
XRR1 nr vbr vss rhigh w=0.5u l=40u b=7
XRR2 nrc vbrc vss rhigh w=0.5u l=40u b=7
XCR1 vdd vbr cap_cmim w=50u l=50u
XCR2 vdd vbrc cap_cmim w=50u l=50u

* columns leg: same pair, decoupled to vdd, since 256 columns hang on these lines
XMP4 npc npc vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP5 xp vbp_d vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP6 vbp_d npc xp vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRP1 vbp_d vbp vss rhigh w=0.5u l=4u
XRP2 npc vbpc vss rhigh w=0.5u l=4u
* 100 pF each: 255 comp_cs and tail cascodes kick about 1.2 pC into vbpc when a row flips,
* and the leg has only 2 uA to restore it, so the charge must land on a large capacitor.
XCP1 vdd vbp cap_cmim w=258u l=258u
XCP2 vdd vbpc cap_cmim w=258u l=258u
* wire loads; vbp and vbpc run across the 256 columns, about 1.3 mm each
XWBR vbr vss cparasitic c=20f
XWBRC vbrc vss cparasitic c=20f
XWBP vbp vss cparasitic c=300f
XWBPC vbpc vss cparasitic c=300f

.ends bias_gen
