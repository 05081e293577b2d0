# ----------------------------------------------------------------------------
# report.tcl   slack and electrical checks of the routed controller
# ----------------------------------------------------------------------------
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)

read_db   $::env(RESULTS)/6_final.odb
read_sdc  $::env(FOGSAR_ROOT)/flow/constraint.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Worst slack at each corner
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack] 0]
    if { $path == "" } {
      puts "no $check path at $corner"
      exit 1
    }
    puts "worst $check $corner [format %.4f [get_property $path slack]]"
  }
}

# Electrical limits over both corners
# Fanout is not counted. No fanout limit is set, and OpenROAD crashes in its
# fanout count without one.
puts "electrical slew [sta::max_slew_violation_count]"
puts "electrical capacitance [sta::max_capacitance_violation_count]"

report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded
