# Digital row cell layout, shared by the row cells

# Read the cell
# The kit script defines fet and tap before it sources this file. Every place comes from
# cinch_tone.cells.logic_layout, so edit the rows there and not here.
source $::env(CINCH_PARAMS)
units microns
set gds_out $::env(CINCH_GDS)

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Check a generated device against the generator offsets
proc check_size {name polarity w l} {
    global generator
    select cell $name
    lassign [box size] width height
    lassign $generator(${polarity}_extra) extra_x extra_y
    if {abs($width - $l - $extra_x) > 0.001 || abs($height - $w - $extra_y) > 0.001} {
        puts stderr "$::cell: device $name is $width x $height um, expected [expr {$l + $extra_x}] x [expr {$w + $extra_y}] um"
        exit 1
    }
    select clear
}

# Read the flop for the cells that place it
# The generator names a device cell by its parameters, so it would reuse the flop's copy, which
# comes from GDS with its implants and so fails check_size. Rename the copies first.
if {[llength $flops]} {
    gds read flop.gds
    foreach name [cellname list children flop] {
        cellname rename $name flop_$name
    }
}
load $cell -silent

# Place the flops
foreach entry $flops {
    lassign $entry instance x
    box [um $x] 0um [um $x] 0um
    getcell flop child 0 0
    identify $instance
}

# Draw rails, taps and n-well of each row
foreach entry $rows {
    lassign $entry x1 x2
    rect metal1 $x1 0 $x2 $rail
    rect metal1 $x1 [expr {$row_height - $rail}] $x2 $row_height
    rect nwell $x1 $nwell_bottom $x2 $row_height
}
foreach entry $taps {
    tap {*}$entry
}

# Draw the devices
foreach entry $devices {
    fet {*}$entry
}

# Draw the wires
foreach layer {metal1 metal2 metal3} {
    foreach entry [set $layer] {
        rect $layer {*}$entry
    }
}
foreach layer {via1 via2} {
    set half [expr {[dict get $via_sizes $layer] / 2.0}]
    foreach entry [set $layer] {
        lassign $entry x y
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Label the ports
set index 1
foreach entry $pins {
    lassign $entry name layer x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    incr index
}

# Write the GDS
select top cell
set bbox [box values]
puts "$cell: [format {%.2f x %.2f um} [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}]], row height $row_height um"
gds write $gds_out
puts "$cell: wrote $gds_out"
quit -noprompt
