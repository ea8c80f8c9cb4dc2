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

# PORTS from the text labels, in the order of the schematic
port makeall
set index 1
foreach name $env(PORTS) direction $env(DIRECTIONS) use $env(USES) {
    port $name index $index
    port $name class $direction
    port $name use $use
    if {!$env(BLOCK) && ($use eq "power" || $use eq "ground")} { port $name shape abutment }
    incr index
}

# A row cell on the kit's site, or a hard block whose other shapes are all obstructions
if {$env(BLOCK)} {
    property LEFclass BLOCK
    lef write $env(OUT) -hide
} else {
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
    lef write $env(OUT) -toplayer
}
quit -noprompt
