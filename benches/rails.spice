* rails of the whole-circuit benches, from the floorplan
* pitch and strap widths as drawn by layout/col_core.py
.param sheet_ohm = 0.011
.param columns = 256
.param pitch = 24u
.param strap_wide = 20u
.param strap_narrow = 10u
.param rail_scale = 1

* A strap across the array, fed from both ends, is a quarter of its end-to-end resistance.
.param r_wide = {max(0.5, sheet_ohm*columns*pitch/strap_wide/4)}
.param r_narrow = {max(0.5, sheet_ohm*columns*pitch/strap_narrow/4)}

* columns: vdd and vss on wide straps, vddl and vss_quiet on narrow ones
.param r_col_vdd = {rail_scale*r_wide}
.param r_col_vss = {rail_scale*r_wide}
.param r_col_vddl = {rail_scale*r_narrow}
.param r_col_quiet = {rail_scale*r_narrow}

* ramp path and logic, each fed from its own pads at the array's end
* 0.5 ohm is the floor that the columns' straps get. A short strap from a pad beside the ramp
* generator is far lower, so this is pessimistic for the az and azb edges that return here.
.param r_ramp_vdd = {rail_scale*0.5}
.param r_ramp_vss = {rail_scale*0.5}
.param r_logic_vddl = {rail_scale*0.5}
.param r_logic_vss = {rail_scale*0.5}
