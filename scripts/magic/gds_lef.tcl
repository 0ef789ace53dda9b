# GDS and LEF from a generated cell
set cell $::env(CELL)

drc off
load build/mag/$cell.mag
select top cell
gds write build/gds/$cell.gds
lef write build/lef/$cell.lef
quit -noprompt
