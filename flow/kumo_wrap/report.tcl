# Area, placed area, worst wordline delay and leakage of each decoder of the routed block at one corner,
# and of the loads on the loaded wordline with that wordline's delay.
# Environment: TECH_LEF, LEFS, LIBS (lists), ODB, SDC, SPEF, CORNER, LOADED (the loaded wordline's port).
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
    return [concat $found [ties $found]]
}

# A tie has no timing arc to the output it holds, so it joins the cone of the cells that it drives
proc ties {names} {
    set found {}
    foreach name $names {
        foreach input [[sta::sta_to_db_inst [get_cells $name]] getITerms] {
            set net [$input getNet]
            if {![$input isInputSignal] || $net eq "NULL"} {
                continue
            }
            foreach driver [$net getITerms] {
                set inst [$driver getInst]
                if {[$driver isOutputSignal] && [string match sg13g2_tie* [[$inst getMaster] getName]]} {
                    lappend found [$inst getName]
                }
            }
        }
    }
    return [lsort -unique $found]
}

# FIGURES of a group of cells and the worst of its ports, from the register's output to the port
proc figures {label names ports} {
    global units
    set area 0.0
    set leakage 0.0
    set box {}
    foreach name $names {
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
    set placed 0.0
    if {$box ne {}} {
        set placed [expr {double([lindex $box 2] - [lindex $box 0]) * ([lindex $box 3] - [lindex $box 1]) / $units / $units}]
    }

    # either edge
    set worst 0.0
    set worst_port ""
    foreach port $ports {
        set path [find_timing_paths -to $port -path_delay max]
        set points [get_property $path points]
        set delay [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
        if {$delay > $worst} {
            set worst $delay
            set worst_port [get_full_name $port]
        }
    }
    puts [format "kumo figure %s %s cells=%d area_um2=%.4f placed_um2=%.4f delay_ns=%.5f worst=%s leakage_pW=%.5g" \
              $::env(CORNER) $label [llength $names] $area $placed $worst $worst_port [expr {$leakage * 1e12}]]
}

foreach decoder $decoders {
    set cones($decoder) [cone [get_ports $decoder*]]
}

# DECODERS over the wordlines that carry the SDC load alone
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
    set ports {}
    foreach port [get_ports $decoder*] {
        if {[get_full_name $port] ne $::env(LOADED)} {
            lappend ports $port
        }
    }
    figures $decoder $own $ports
}

# LOADED WORDLINE: the cells on its net, which has no output beyond them
set loads {}
set term [$block findBTerm $::env(LOADED)]
if {$term ne "NULL" && [$term getNet] ne "NULL"} {
    foreach sink [[$term getNet] getITerms] {
        if {[$sink isInputSignal]} {
            lappend loads [[$sink getInst] getName]
        }
    }
}
figures $::env(LOADED) $loads [get_ports $::env(LOADED)]
