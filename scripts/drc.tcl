# Magic: full DRC of one GDS cell, printed as "DRC <count>" and a line per rule
# env: SLATE_GDS, SLATE_CELL
drc off
gds read $::env(SLATE_GDS)
load $::env(SLATE_CELL)
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "DRC [drc listall count total]"
foreach {why boxes} [drc listall why] {
    puts "RULE $why: [llength $boxes] at [lindex $boxes 0]"
}
quit -noprompt
