# Supply pins are joined before our cells are kept, because global_connect skips dont_touch instances
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# OUR CELLS and every net on them are kept as drawn. Repair would otherwise split an address line
# between buffers and stop at a kept load (RSZ-3006).
foreach inst [get_cells -hierarchical *] {
    if {![string match kumo_* [get_property [get_lib_cells -of_objects $inst] name]]} {
        continue
    }
    set_dont_touch $inst
    foreach pin [get_pins -of_objects $inst] {
        set net [get_nets -quiet -of_objects $pin]
        if {$net ne ""} {
            set_dont_touch $net
        }
    }
}
