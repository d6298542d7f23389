# Hand-placed kit cells

# Name the delay chain and the clock gate
# Hold repair can add delay cells of the chain's type, so the chain is found by
# instance name and not by cell type.
set ::kept_masters {
    delay_fast sky130_fd_sc_hd__clkdlybuf4s50_1
    delay_0 sky130_fd_sc_hd__clkdlybuf4s50_1
    delay_1 sky130_fd_sc_hd__clkdlybuf4s50_1
    delay_2 sky130_fd_sc_hd__clkdlybuf4s50_1
    delay_3 sky130_fd_sc_hd__clkdlybuf4s50_1
    delay_4 sky130_fd_sc_hd__clkdlybuf4s50_1
    delay_5 sky130_fd_sc_hd__clkdlybuf4s50_1
    clock_gate sky130_fd_sc_hd__dlclkp_1
}

# Find them, failing on any that is missing or retyped
proc kept_cells {} {
    set found {}
    foreach {name master} $::kept_masters {
        set cell [get_cells -quiet $name]
        if {[llength $cell] != 1} {
            utl::error FLW 901 "hand-placed cell $name is missing"
        }
        set type [get_property [get_lib_cells -of_objects $cell] name]
        if {$type ne $master} {
            utl::error FLW 902 "hand-placed cell $name is $type, not $master"
        }
        lappend found $cell
    }
    return $found
}
