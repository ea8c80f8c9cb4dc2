# Magic skips this script when the magicrc fails, and runs it on its default technology when the
# magicrc names no usable one, so both are told apart here
puts stdout "lef.tcl: technology [tech name]"
if {[tech name] ne $env(KIT)} {
    puts stderr "lef.tcl: Magic runs technology [tech name], not $env(KIT)"
    exit 3
}

gds readonly true
gds rescale false
gds read $env(GDS)
if {[lsearch -exact [cellname list allcells] $env(CELL)] < 0} {
    puts stderr "lef.tcl: Magic read no cell $env(CELL) from $env(GDS)"
    exit 3
}
load $env(CELL)
select top cell

# PORTS from the text labels, in the topology table's order
port makeall
set index 1
foreach name $env(PORTS) direction $env(DIRECTIONS) use $env(USES) {
    port $name index $index
    port $name class $direction
    port $name use $use
    if {$use eq "power" || $use eq "ground"} { port $name shape abutment }
    incr index
}

property LEFclass CORE
property LEFsite CoreSite
property LEFsymmetry "X Y"
lef write $env(OUT) -toplayer
quit -noprompt
