# DESIGN
set corner $::env(KETFE_CORNER)
read_liberty $::env(KETFE_LIB)
read_verilog $::env(KETFE_NETLIST)
link_design $::env(KETFE_TOP)
set ::clock_tree_built 1
read_sdc $::env(KETFE_SDC)
read_spef $::env(KETFE_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PATHS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

# WHAT IS TIMED
# Only the capture register's own checks and the hold of the first
# synchroniser stage may be left without a clock (see the constraints).
set excluded {}
foreach pin [get_pins -of_objects $capture -filter "direction == input"] {
  lappend excluded "max [get_full_name $pin]" "min [get_full_name $pin]"
}
foreach pin [get_pins -of_objects $first_stage -filter "name == D"] {
  lappend excluded "min [get_full_name $pin]"
}
set timed {max 0 min 0}
set failures 0
set endpoints {}
set unloaded 0
foreach pin [sta::endpoints] {
  # Drivers without loads (the tree's dummy loads) carry no check
  if {![$pin is_top_level_port] && [get_property $pin direction] eq "output"} {
    incr unloaded
    continue
  }
  lappend endpoints $pin
  foreach check {max min} {
    set slack [get_property $pin slack_$check]
    set name "$check [get_full_name $pin]"
    if {$slack ne "INF"} {
      dict incr timed $check
    } elseif {$name in $excluded} {
      puts "excluded: $name"
    } else {
      puts "untimed: $name"
      incr failures
    }
  }
}
puts [format "endpoints_%s = %d" $corner [llength $endpoints]]
puts [format "unloaded_drivers_%s = %d" $corner $unloaded]
puts [format "timed_setup_%s = %d" $corner [dict get $timed max]]
puts [format "timed_hold_%s = %d" $corner [dict get $timed min]]
if {$failures > 0} {
  puts "error: $failures endpoint checks are not timed"
  exit 1
}

puts [format "setup_%s_ns = %.4f" $corner [worst_slack -max]]
puts [format "hold_%s_ns = %.4f" $corner [worst_slack -min]]
