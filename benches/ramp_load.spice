* ramp_load: 256 columns on the ramp line, C2 in series with C1 to the pixel line
.subckt ramp_load ramp vss
XC2 ramp inp cap_cmim w=584.2u l=584.2u mm_ok=0
XC1 inp vss cap_cmim w=584.2u l=584.2u mm_ok=0
XCW ramp vss cparasitic c=14p

* DC path for the comparator inputs, which auto-zero holds in the columns
RINP inp vss 1G
.ends ramp_load
