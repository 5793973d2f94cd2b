* near column of the whole-circuit benches, at column 0 of the ramp line
* It has a pixel of its own on the same floating diffusion, and its cmp drives a counter's input cell.
Xnear vdd_col vddl_col vss_col vss_quiet vbp vbpc pix_near ramp_near az azb cmp_near col_core
Xnear_cmp_wire cmp_near vss_col cparasitic c=5f
Xnear_cmp_in cmp_near_b cmp_near vddl_logic vss_logic sg13g2_inv_1
Xpix_near vdd_pix 0 fd_near row isink_near pix_near bench_pixel
Isink_near vdd_pix isink_near 4u
Rfd_near fd_src fd_near 10k
.ic v(xnear.inp)=0.8 v(xnear.inn)=0.8
