# OUTLIM LEF abstract

set gds build/gds/outlim.gds
set lef build/lef/outlim.lef

# Ports in the order of .subckt outlim, with their directions and uses
set ports {
    LA     inout  signal
    LB     inout  signal
    VSTORE inout  power
    VLOAD  output signal
    PGOOD  output signal
    VREF   input  signal
    IBIAS  input  signal
    TRIM1  input  signal
    TRIM0  input  signal
    VSS    inout  ground
}

# Stop with an error on any failure, because Magic otherwise waits at its prompt and then exits with 0
if {[catch {
    # Read the outline from the GDS itself
    # Magic grows a p-well 0.1 um beyond the diffusion at the cell's edges, which would widen the abstract.
    set outline [exec python3 -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.top_cell().dbbox()
print(box.left, box.bottom, box.right, box.top)
} $gds]

    gds read $gds
    load outlim
    select top cell

    # Fix the macro's size to that outline
    units microns
    box values {*}[lmap value $outline {format %sum $value}]
    units internal
    property FIXED_BBOX [box values]
    units microns

    # Refuse labels that are not the ports of outlim
    set names {}
    for {set port [port first]} {$port >= 0} {set port [port $port next]} {
        lappend names [port $port name]
    }
    set expected [lmap {name class use} $ports {set name}]
    if {[lsort $names] ne [lsort $expected]} {
        error "outlim has the ports $names in $gds, expected $expected"
    }

    # Number and type the ports
    set index 1
    foreach {name class use} $ports {
        port $name index $index
        port $name class $class
        port $name use $use
        incr index
    }

    # Write pins on their own metal and one obstruction a metal over the rest
    file mkdir [file dirname $lef]
    lef write $lef -hide
} message]} {
    puts stderr "error: $message"
    exit 1
}

puts "wrote $lef"
quit -noprompt
