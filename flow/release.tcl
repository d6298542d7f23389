# Release the hand-placed cells

# Clear dont_touch before the power grid
# The grid's global_connect skips dont_touch instances (ODB-0383) and leaves
# them unpowered. keep.tcl marks them again after the grid.
source [file join [file dirname [info script]] kept.tcl]
unset_dont_touch [kept_cells]
puts "flow: [llength [kept_cells]] hand-placed cells released for the power grid"
