# The netlist is kept as written and the design has no clock, so these steps have nothing to do.
proc repair_design_helper { } {
  puts "repair_design left out: the netlist is kept as written"
}
proc repair_timing_helper { args } {
  puts "repair_timing left out: the netlist is kept as written"
}
proc clock_tree_synthesis { args } {
  puts "clock_tree_synthesis left out: the design has no clock"
}
