pixel_levels: floating-diffusion levels of the bench pixel for two pixel-line swings below reset
.include $ROOT/benches/pixel.spice

.param fd_reset = 2.7
.param swing_beyond = 0.49
.param swing_inside = 0.47

* the bench pixel as the whole-circuit benches feed it
Vpixel vdd_pix 0 {vdd}
Vrow row_src 0 {vdd}
Rrow row_src row 1k
Isink vdd_pix isink 4u
Vfd fd 0 {fd_reset}
Xpix vdd_pix 0 fd row isink pix bench_pixel

* the swings as voltages, for the control section
Vswing_beyond swing_beyond 0 {swing_beyond}
Vswing_inside swing_inside 0 {swing_inside}
Vfd_reset fd_reset 0 {fd_reset}

.control
* the sweep ends at the reset level
op
let reset_op = v(fd_reset)
set plotname = $curplot
setplot const
let fd_top = {$plotname}.reset_op
dc vfd 0.5 $&fd_top 0.1m
let last = length(v(pix)) - 1
let target_beyond = v(pix)[last] - v(swing_beyond)[0]
let target_inside = v(pix)[last] - v(swing_inside)[0]
meas dc fd_beyond when v(pix)=$&target_beyond
meas dc fd_inside when v(pix)=$&target_inside
.endc
.end
