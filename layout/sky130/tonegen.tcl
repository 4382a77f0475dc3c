# SKY130 tone generator layout

# Read the floorplan
# Every place comes from cinch_tone.cells.top_layout, so edit the floorplan there and not here.
source $::env(CINCH_PARAMS)
units microns
set gds_out $::env(CINCH_GDS)

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Read the built cells
# The counter and the retimer both hold the flop, so a cell read once is kept.
gds noduplicates true
foreach name $subcells {
    gds read $name.gds
}
load $cell -silent

# Place the cells, flipping a row in place so that it shares a rail with the row below
foreach entry $instances {
    lassign $entry instance name x y flip
    box [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
    if {$flip} { upsidedown }
    identify $instance
    select clear
}

# Draw the ring, straps and wires
foreach entry $paint {
    rect {*}$entry
}

# Place each via with a pad on the metal below and above
foreach entry $vias {
    lassign $entry layer x y size low high
    set level [string index $layer end]
    square metal$level $x $y $low
    square metal[expr {$level + 1}] $x $y $high
    square $layer $x $y $size
}

# Label the ports in the schematic's order and name the gate and load nets
foreach entry $labels {
    lassign $entry name layer x1 y1 x2 y2 index
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {$index > 0} { port make $index }
}

# Write the GDS
select top cell
set bbox [box values]
set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
puts "$cell: [format {%.2f x %.2f um, %.0f um2} $width $height [expr {$width * $height}]]"
gds write $gds_out
puts "$cell: wrote $gds_out"
quit -noprompt
