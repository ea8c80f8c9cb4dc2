# Supply pins are joined before our cells are kept, because global_connect skips dont_touch instances
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# OUR CELLS and every net on them are kept as drawn. Repair would otherwise split an address line
# between buffers and stop at a kept load (RSZ-3006).
set tie [lindex $::env(TIELO_CELL_AND_PORT) 0]
foreach inst [get_cells -hierarchical *] {
    if {![string match kumo_* [get_property [get_lib_cells -of_objects $inst] name]]} {
        continue
    }
    set_dont_touch $inst
    foreach pin [get_pins -of_objects $inst] {
        set net [get_nets -quiet -of_objects $pin]
        if {$net eq ""} {
            continue
        }
        set_dont_touch $net

        # The tie on SLEEP is kept too, so that no repair step resizes, buffers or replaces it
        foreach driver [get_pins -quiet -of_objects $net -filter "direction == output"] {
            set cell [get_cells -of_objects $driver]
            if {[get_property [get_lib_cells -of_objects $cell] name] eq $tie} {
                set_dont_touch $cell
            }
        }
    }
}
