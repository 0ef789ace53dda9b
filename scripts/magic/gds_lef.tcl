# GDS and LEF from a generated cell
set cell $::env(CELL)
set dir build
if {[info exists ::env(DIR)]} { set dir $::env(DIR) }

drc off
load $dir/mag/$cell.mag
select top cell
gds write $dir/gds/$cell.gds
lef write $dir/lef/$cell.lef
quit -noprompt
