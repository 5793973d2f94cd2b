* col_array3: three col_core columns abutted at the pitch, for the coupling between neighbours
.subckt col_array3 vdd vddl vss vss_quiet vbp vbpc pix0 pix1 pix2 ramp az azb cmp0 cmp1 cmp2
X0 vdd vddl vss vss_quiet vbp vbpc pix0 ramp az azb cmp0 col_core
X1 vdd vddl vss vss_quiet vbp vbpc pix1 ramp az azb cmp1 col_core
X2 vdd vddl vss vss_quiet vbp vbpc pix2 ramp az azb cmp2 col_core
.ends col_array3
