# Build one cell and write its views
# Run from the project's root: CELL=comparator magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/leaf.tcl
set cell $::env(CELL)
source layout/$cell.tcl
load $cell
select top cell
file mkdir build/layout
gds write build/layout/$cell.gds

# Abstract with every inner shape hidden under an obstruction
lef write build/layout/$cell.lef -hide
quit -noprompt
