# Area, placed area, worst wordline delay and leakage of each decoder of the routed block at one corner.
# Environment: TECH_LEF, LEFS, LIBS (lists), ODB, SDC, SPEF, CORNER.
read_lef $::env(TECH_LEF)
foreach lef $::env(LEFS) { read_lef $lef }
foreach lib $::env(LIBS) { read_liberty $lib }
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

set block [ord::get_db_block]
set units [$block getDefUnits]
set decoders {wl_nand4 wl_nand2 wl_kit}

# CELLS of each decoder: its fan-in cone, less registers and whatever another decoder shares
proc cone {ports} {
    set found {}
    foreach cell [get_fanin -to $ports -flat -only_cells] {
        # the top instance, which holds the ports, is in the cone too
        if {[get_full_name $cell] eq ""} {
            continue
        }
        if {![[[sta::sta_to_db_inst $cell] getMaster] isSequential]} {
            lappend found [get_full_name $cell]
        }
    }
    return $found
}
foreach decoder $decoders {
    set cones($decoder) [cone [get_ports $decoder*]]
}

foreach decoder $decoders {
    set own {}
    foreach name $cones($decoder) {
        set shared 0
        foreach other $decoders {
            if {$other ne $decoder && [lsearch -exact $cones($other) $name] >= 0} {
                set shared 1
            }
        }
        if {!$shared} {
            lappend own $name
        }
    }

    set area 0.0
    set leakage 0.0
    set box {}
    foreach name $own {
        set inst [sta::sta_to_db_inst [get_cells $name]]
        set master [$inst getMaster]
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
        set leakage [expr {$leakage + [lindex [sta::instance_power [get_cells $name] [sta::cmd_scene]] 2]}]
        set bbox [$inst getBBox]
        set edges [list [$bbox xMin] [$bbox yMin] [$bbox xMax] [$bbox yMax]]
        if {$box eq {}} {
            set box $edges
        } else {
            set box [list [expr {min([lindex $box 0], [lindex $edges 0])}] [expr {min([lindex $box 1], [lindex $edges 1])}] \
                         [expr {max([lindex $box 2], [lindex $edges 2])}] [expr {max([lindex $box 3], [lindex $edges 3])}]]
        }
    }
    set placed [expr {double([lindex $box 2] - [lindex $box 0]) * ([lindex $box 3] - [lindex $box 1]) / $units / $units}]

    # worst delay from the address register's output to a wordline, either edge
    set worst 0.0
    set worst_port ""
    foreach port [get_ports $decoder*] {
        set path [find_timing_paths -to $port -path_delay max]
        set points [get_property $path points]
        set delay [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
        if {$delay > $worst} {
            set worst $delay
            set worst_port [get_full_name $port]
        }
    }
    puts [format "kumo figure %s %s cells=%d area_um2=%.4f placed_um2=%.4f delay_ns=%.5f worst=%s leakage_pW=%.5g" \
              $::env(CORNER) $decoder [llength $own] $area $placed $worst $worst_port [expr {$leakage * 1e12}]]
}
