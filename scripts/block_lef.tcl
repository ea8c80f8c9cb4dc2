# Magic skips this script when the magicrc fails, and runs it on its default technology when the
# magicrc names no usable one, so both are told apart here
puts stdout "block_lef.tcl: technology [tech name]"
if {[tech name] ne $env(KIT)} {
    puts stderr "block_lef.tcl: Magic runs technology [tech name], not $env(KIT)"
    exit 3
}

gds readonly true
gds rescale false
gds read $env(GDS)
if {[lsearch -exact [cellname list allcells] $env(CELL)] < 0} {
    puts stderr "block_lef.tcl: Magic read no cell $env(CELL) from $env(GDS)"
    exit 3
}
load $env(CELL)
select top cell

# PORTS from the text labels, in the schematic's order
port makeall
set index 1
foreach name $env(PORTS) direction $env(DIRECTIONS) use $env(USES) {
    port $name index $index
    port $name class $direction
    port $name use $use
    incr index
}

# A hard block: every other shape is an obstruction on its layer
property LEFclass BLOCK
lef write $env(OUT) -hide
quit -noprompt
