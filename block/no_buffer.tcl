# The library has no buffer and the design no clock, so these steps have nothing to do.
proc repair_design_helper { } {
  puts "repair_design left out: the library has no buffer"
}
proc repair_timing_helper { args } {
  puts "repair_timing left out: the library has no buffer"
}
proc clock_tree_synthesis { args } {
  puts "clock_tree_synthesis left out: the design has no clock"
}
