# Sequencer disable order

# When en falls, mute and the charge release reach their ports through gates
# from the en pin, and amp_on falls only when the slow copy of en clears its
# register. This measures, at each corner, the earliest arrival of the falling
# en at that register's clear pins and the latest at the mute and charge ports.
# Both count from en's fall at the port, so the two budgets of its input delay
# cancel. The metrics carry them to flow/run.sh, which prints the margin.

# Name the ports
set disable_source [get_ports en]
set disable_outputs {mute charge}
set disable_report [file join $::env(REPORTS_DIR) 6_disable_order.rpt]

# Find the register that drives a port
# The flow buffers the outputs, so this steps back through single-input cells.
proc disable_driving_register {port} {
    set bterm [[ord::get_db_block] findBTerm $port]
    if {$bterm eq "NULL" || [$bterm getNet] eq "NULL"} {
        utl::error FLW 910 "port $port has no net"
    }
    set net [get_nets [[$bterm getNet] getName]]
    set registers {}
    foreach cell [all_registers -cells] {
        lappend registers [get_full_name $cell]
    }
    for {set step 0} {$step < 8} {incr step} {
        set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
        if {[llength $drivers] != 1} {
            utl::error FLW 911 "net [get_full_name $net] toward $port has [llength $drivers] drivers"
        }
        set cell [get_cells -of_objects $drivers]
        if {[get_full_name $cell] in $registers} {
            return $cell
        }
        set inputs [get_pins -quiet -of_objects $cell -filter "direction == input"]
        if {[llength $inputs] != 1} {
            utl::error FLW 912 "$port is driven through [get_full_name $cell], which is not a buffer"
        }
        set net [get_nets -of_objects $inputs]
    }
    utl::error FLW 913 "no register within 8 cells of $port"
}

# Find a register's clear and preset pins by their Liberty arcs
proc disable_clear_pins {register} {
    set found {}
    foreach pin [get_pins -of_objects $register -filter "direction == input"] {
        foreach edge [get_timing_edges -from $pin] {
            if {[sta::Edge_role $edge] eq "Reg Set/Clr"} {
                lappend found $pin
                break
            }
        }
    }
    if {$found eq {}} {
        utl::error FLW 914 "[get_full_name $register] has no clear or preset pin"
    }
    return $found
}

# Give a path's arrival counted from its start
# The start is en's fall at the port, at the input delay of the path's kind.
proc disable_path_delay {path_end source_port} {
    set points [get_property $path_end points]
    set start [lindex $points 0]
    if {[get_full_name [get_property $start pin]] ne $source_port} {
        utl::error FLW 915 "a path starts at [get_full_name [get_property $start pin]], not at $source_port"
    }
    return [expr {[get_property [lindex $points end] arrival] - [get_property $start arrival]}]
}

# Give the cells a path passes
proc disable_path_cells {path_end} {
    set cells {}
    foreach point [get_property $path_end points] {
        set pin [get_property $point pin]
        if {[get_property $pin direction] eq "output" && ![get_property $pin is_port]} {
            lappend cells [get_full_name [get_cells -of_objects $pin]]
        }
    }
    return [join $cells " "]
}

# Find the clears of amp_on
set amp_register [disable_driving_register amp_on]
set amp_clears [disable_clear_pins $amp_register]
set amp_clear_names {}
foreach pin $amp_clears {
    lappend amp_clear_names [get_full_name $pin]
}
puts "flow: amp_on is driven by [get_full_name $amp_register], cleared at [join $amp_clear_names {, }]"

# Free en's paths for the early search
# The SDC drops hold checks from en, and OpenSTA then propagates no early
# arrival from it. The exception comes back once the check is done.
unset_path_exceptions -hold -from $disable_source

# Keep clear-to-output arcs out of the late search
# Through them the chain would reach mute and charge as well, but a cleared
# register only holds the level that en has already set there.
if {[sta::preset_clr_arcs_enabled]} {
    utl::error FLW 916 "preset and clear arcs are enabled, so the latest output path would pass a register"
}

# Measure each corner
file delete $disable_report
foreach corner $::env(CORNERS) {
    if {[sta::find_scene $corner] eq "NULL"} {
        utl::error FLW 917 "the timer has no scene $corner"
    }

    # Take the earliest fall at the clears
    # The kit's clears act low, so en's fall must arrive as a fall. A search
    # frees the paths of the one before, so each is read at once.
    set clear {}
    foreach pin $amp_clears {
        set ends [find_timing_paths -path_delay min -unconstrained -fall_from $disable_source \
            -to $pin -scenes $corner -group_path_count 100 -endpoint_path_count 100]
        if {$ends eq {}} {
            utl::error FLW 918 "no path from en to [get_full_name $pin] at $corner"
        }
        foreach path_end $ends {
            if {[$path_end end_transition] ne "v"} {
                utl::error FLW 919 "en's fall reaches [get_full_name $pin] as a rise at $corner"
            }
            set delay [disable_path_delay $path_end [get_full_name $disable_source]]
            if {$clear eq {} || $delay < $clear} {
                set clear $delay
                set clear_pin [get_full_name [$path_end pin]]
                set clear_cells [disable_path_cells $path_end]
            }
        }
    }

    # Take the latest change at mute and charge
    set outputs {}
    foreach port $disable_outputs {
        set ends [find_timing_paths -path_delay max -unconstrained -fall_from $disable_source \
            -to [get_ports $port] -scenes $corner -group_path_count 100 -endpoint_path_count 100]
        if {$ends eq {}} {
            utl::error FLW 920 "no path from en to $port at $corner"
        }
        foreach path_end $ends {
            set delay [disable_path_delay $path_end [get_full_name $disable_source]]
            if {$outputs eq {} || $delay > $outputs} {
                set outputs $delay
                set outputs_port [get_full_name [$path_end pin]]
                set outputs_cells [disable_path_cells $path_end]
            }
        }
    }

    # Report both paths
    puts "flow: at $corner, en's fall reaches $clear_pin after [format %.3f $clear] ns\
        through $clear_cells"
    puts "flow: at $corner, en's fall reaches $outputs_port after [format %.3f $outputs] ns\
        through $outputs_cells"
    report_checks -path_delay min -unconstrained -fall_from $disable_source -to $amp_clears \
        -scenes $corner -fields {slew cap} -digits 3 >> $disable_report
    report_checks -path_delay max -unconstrained -fall_from $disable_source \
        -to [get_ports $disable_outputs] -scenes $corner -group_path_count 2 \
        -endpoint_path_count 1 -fields {slew cap} -digits 3 >> $disable_report

    utl::metric_float "timing__disable__clear_arrival__corner:$corner" $clear
    utl::metric_float "timing__disable__output_arrival__corner:$corner" $outputs
}

# Restore the exception
set_false_path -hold -from $disable_source
puts "flow: disable order measured, paths in $disable_report"
