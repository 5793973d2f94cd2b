# Power of the routed logic at each corner, from the switching activity of one simulated row. The
# counter's own instances and the cmp synchroniser, which every column repeats, are summed apart, and
# so are the clock tree's buffers.
set platform_lib $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set libraries [dict create \
  typ $platform_lib/sg13g2_stdcell_typ_1p20V_25C.lib \
  slow $platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

define_corners {*}[dict keys $libraries]
dict for {corner library} $libraries {
  read_liberty -corner $corner $library
}

set results $::env(HOSRAMP_RESULTS)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
read_vcd -scope power_tb/dut $::env(HOSRAMP_VCD)

# instance groups
set counter {}
set cmp_sync {}
set clock_tree {}
set rest {}
foreach instance [get_cells *] {
  set name [get_full_name $instance]
  if {[string match "counter/*" $name]} {
    lappend counter $instance
  } elseif {[string match "cmp_sync*" $name] || [string match "cmp_prev*" $name]} {
    lappend cmp_sync $instance
  } elseif {[string match "clkbuf_*" $name] || [string match "clkload*" $name]} {
    lappend clock_tree $instance
  } else {
    lappend rest $instance
  }
}

proc group_power {instances corner} {
  set total 0.0
  foreach instance $instances {
    set total [expr {$total + [lindex [sta::instance_power $instance [sta::find_scene $corner]] 3]}]
  }
  return $total
}

set report [open $::env(HOSRAMP_POWER_REPORT) w]
foreach corner [dict keys $libraries] {
  report_power -corner $corner
  set design [sta::design_power [sta::find_scene $corner]]
  puts $report [format "corner %s total_w %.6e counter_w %.6e cmp_sync_w %.6e clock_tree_w %.6e rest_w %.6e" \
    $corner [lindex $design 3] [group_power $counter $corner] [group_power $cmp_sync $corner] \
    [group_power $clock_tree $corner] [group_power $rest $corner]]
}
close $report
report_activity_annotation >> $::env(HOSRAMP_POWER_REPORT)
