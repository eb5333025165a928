# Fails unless the routed block holds every row cell of the library.
# env: SLATE_ODB (the routed database), SLATE_CELLS (the row cells)
set path $::env(SLATE_ODB)
if {![file exists $path]} {
  puts stderr "masters: no database $path"
  exit 1
}
if {[catch {read_db $path} message]} {
  puts stderr "masters: cannot read $path: $message"
  exit 1
}
set block [ord::get_db_block]
if {$block eq "NULL"} {
  puts stderr "masters: $path holds no block"
  exit 1
}

set counts [dict create]
foreach inst [$block getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
set missing {}
foreach cell $::env(SLATE_CELLS) {
  if {[dict exists $counts $cell]} {
    puts "masters: $cell [dict get $counts $cell]"
  } else {
    lappend missing $cell
  }
}
if {[llength $missing]} {
  puts stderr "masters: the block lacks [join $missing {, }]"
  exit 1
}
puts "masters: every row cell is placed"
exit 0
