# Magic: read one cell's .mag and write the GDS that Magic makes of it
# env: SLATE_CELL, SLATE_MAG (folder of .mag files), SLATE_GDS (output file)
drc off
load $::env(SLATE_MAG)/$::env(SLATE_CELL).mag
cif ostyle gdsii
gds write $::env(SLATE_GDS)
quit -noprompt
