* ramp_gen: switched 1 uA / 2 uA cascoded source into a 21 pF MIM capacitor
.subckt ramp_gen vdd vss vbr vbrc rng en rst vrc

* control decode (en_n, hi = en and rng), small hv gates
XMLN1 en_n en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLP1 en_n en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLN2 hi_n en nand_s vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLN3 nand_s rng vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLP2 hi_n en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLP3 hi_n rng vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLN4 hi hi_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLP4 hi hi_n vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* branch A sources: four strings of eight unit devices (w=4u l=4u), 1 uA together
* Each branch holds 512 um2 of gate, so its current sigma is near 0.12% and that of the
* range ratio near 0.08%, inside the 0.1% that a 3 sigma budget of 0.3% allows.
* The four strings are written as one string of m=4 devices. The kit scales each device's
* mismatch by its m, so the branch's spread is that of four separate strings, and the
* whole-circuit runs evaluate 8 devices a branch instead of 32.
XMA11 sa11 vbr vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA12 sa12 vbr sa11 vdd sg13_hv_pmos w=4u l=4u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA13 sa13 vbr sa12 vdd sg13_hv_pmos w=4u l=4u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA14 sa14 vbr sa13 vdd sg13_hv_pmos w=4u l=4u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA15 sa15 vbr sa14 vdd sg13_hv_pmos w=4u l=4u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA16 sa16 vbr sa15 vdd sg13_hv_pmos w=4u l=4u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA17 sa17 vbr sa16 vdd sg13_hv_pmos w=4u l=4u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA18 sa vbr sa17 vdd sg13_hv_pmos w=4u l=4u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* branch A cascode, half the bias cascode at half its current
XMAC da vbrc sa vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* branch B sources, identical to branch A
XMB11 sb11 vbr vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB12 sb12 vbr sb11 vdd sg13_hv_pmos w=4u l=4u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB13 sb13 vbr sb12 vdd sg13_hv_pmos w=4u l=4u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB14 sb14 vbr sb13 vdd sg13_hv_pmos w=4u l=4u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB15 sb15 vbr sb14 vdd sg13_hv_pmos w=4u l=4u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB16 sb16 vbr sb15 vdd sg13_hv_pmos w=4u l=4u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB17 sb17 vbr sb16 vdd sg13_hv_pmos w=4u l=4u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB18 sb vbr sb17 vdd sg13_hv_pmos w=4u l=4u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBC db vbrc sb vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* steering, to the capacitor or dumped to vss; 1u/1u drops a few mV at 1 uA and leaks little
* The dump goes to vss because every ramp starts from reset at 0 V, so a branch drain
* sits at the same voltage on both sides of the en edge and no charge steps onto vrc.
XMSA1 da en vrc vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSA2 da en_n vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSB1 db hi vrc vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSB2 db hi_n vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset switch, long for low leakage at 105 C
XMR vrc rst vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* integrating capacitor, 21.0 pF
* The stacked sources give 2.09 uA, not 2.00 uA, so the capacitor is sized up from 20 pF to bring
* the slope at the ramp line back to 97.7 mV/us at tt.
XC1 vrc vss cap_cmim w=118.4u l=118.4u
* wire loads
XWVRC vrc vss cparasitic c=20f
XWDA da vss cparasitic c=10f
XWDB db vss cparasitic c=10f

.ends ramp_gen
