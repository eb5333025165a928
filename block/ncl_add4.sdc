# NCL has no clock: every path from an input to an output is bounded instead (ns)
set_max_delay 10 -from [all_inputs] -to [all_outputs]
