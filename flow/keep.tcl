# Keep the hand-placed cells

# Mark the chain and the clock gate dont_touch
# Without it the flow removes the chain as buffers.
source [file join [file dirname [info script]] kept.tcl]
set_dont_touch [kept_cells]
puts "flow: [llength [kept_cells]] hand-placed cells kept"
