# Timing repair after the tree

# Read the constraints again
# With the tree built, the port budgets count from the registers' mean clock
# arrival. SDC_FILE is gone by this stage, so the path comes as SEQUENCER_SDC.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# Repair and legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
