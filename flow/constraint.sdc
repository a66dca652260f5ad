# The platform reads the synthesis clock period from this line.
set clk_period 25.0
set io_delay [expr {0.2 * $clk_period}]
set clock_port clk
set hit_port hit

foreach name [list $clock_port $hit_port] {
  if {[llength [get_ports -quiet $name]] != 1} {
    error "port $name not found"
  }
}

# CLOCK
create_clock -name clk -period $clk_period [get_ports $clock_port]
set_clock_uncertainty 0.2 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# PORTS
set timed_inputs [lsearch -all -inline -not -exact [all_inputs -no_clocks] [get_ports $hit_port]]
set_input_delay $io_delay -clock clk $timed_inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $timed_inputs
set_load 0.02 [all_outputs]

# HIT CAPTURE
# HIT clocks the capture register asynchronously and is given no clock, so the
# set from HIT and the recovery and removal of the clear against HIT are not
# timed. The synchroniser resolves a capture that goes metastable. Two bounds
# are timed instead. The clear, from the clocked domain or rst_n, reaches the
# register within half a period, and the register's output reaches the first
# synchroniser stage within a fifth of a period. A cleared capture is then seen
# at the next edge, and the first stage keeps most of a period to resolve.
set capture [get_cells -of_objects [get_pins -hierarchical *capture*/CLK]]
set first_stage [get_cells -of_objects [get_pins -hierarchical *sync1*/CLK]]
if {[llength $capture] != 1 || [llength $first_stage] != 1} {
  error "capture register or first synchroniser stage not found exactly once"
}
set_max_delay [expr {0.5 * $clk_period}] -from [get_clocks clk] \
  -to [get_pins -of_objects $capture -filter "direction == input && name == RESET_B"]
set_max_delay [expr {0.2 * $clk_period}] \
  -from [get_pins -of_objects $capture -filter "name == CLK"] \
  -to [get_pins -of_objects $first_stage -filter "name == D"]
