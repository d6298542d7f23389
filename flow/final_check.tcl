# Final layout checks

source [file join [file dirname [info script]] kept.tcl]
set block [ord::get_db_block]

# Check every supply pin
set unconnected 0
foreach inst [$block getInsts] {
    foreach iterm [$inst getITerms] {
        set mterm [$iterm getMTerm]
        if {[$mterm getSigType] ni {POWER GROUND}} continue
        if {[$iterm getNet] eq "NULL"} {
            puts "flow: [$inst getName]/[$mterm getName] has no supply"
            incr unconnected
        }
    }
}
if {$unconnected} {
    utl::error FLW 903 "$unconnected supply pins are unconnected"
}

# Check the chain's order
kept_cells
foreach stage {1 2 3 4 5} {
    set previous [get_nets -of_objects [get_pins delay_[expr {$stage - 1}]/X]]
    set this [get_nets -of_objects [get_pins delay_$stage/A]]
    if {[get_full_name $previous] ne [get_full_name $this]} {
        utl::error FLW 904 "delay_$stage is not driven by delay_[expr {$stage - 1}]"
    }
}

# Count the cells
set logic 0
set total 0
foreach inst [$block getInsts] {
    incr total
    set type [[$inst getMaster] getType]
    if {$type eq "CORE" || $type eq "BLOCK"} { incr logic }
}
puts "flow: final layout holds $total instances, $logic of them logic cells"
puts "flow: chain and clock gate present, every supply pin connected"

# Measure the disable order
source [file join [file dirname [info script]] disable_order.tcl]
