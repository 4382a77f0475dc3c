# SKY130 output filter layout

# Read sizes and geometry
# geo() and the pitches come from cinch_tone.cells.filter_layout, so edit them there and not here.
source $::env(CINCH_PARAMS)
units microns
set gds_out $::env(CINCH_GDS)

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Put every via on the 5 nm grid, since Magic shrinks one that straddles it below its cut size
proc on_grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    set x [on_grid $x]
    set y [on_grid $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    global geo
    square metal1 $x $y [expr {2 * $geo(via1_pad)}]
    square via1 $x $y 0.26
}

# Stack vias from one metal up to another, with a pad on each metal above the first
proc stack {x y low high} {
    global geo
    if {$low == 1} { via1 $x $y }
    for {set metal [expr {max($low, 2)}]} {$metal <= $high} {incr metal} {
        square metal$metal $x $y $geo(metal${metal}_pad)
        if {$metal < $high} { square via$metal $x $y $geo(via${metal}_size) }
    }
}

proc hline {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Draw a p+ tap under li1 and metal1
proc tap_strip {x1 y1 x2 y2} {
    rect ptap $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set yc [expr {($y1 + $y2) / 2.0}]
    set xc [expr {($x1 + $x2) / 2.0}]
    if {$x2 - $x1 >= $y2 - $y1} {
        rect ptapc [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
        rect viali [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
    } else {
        rect ptapc [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
        rect viali [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
    }
}

# Check a generated device against the offsets in geo()
proc check_size {name width height} {
    select cell $name
    lassign [box size] drawn_width drawn_height
    if {abs($drawn_width - $width) > 0.001 || abs($drawn_height - $height) > 0.001} {
        puts stderr "output_filter: device $name is $drawn_width x $drawn_height um, expected $width x $height um"
        exit 1
    }
    select clear
}

proc resistor {name device x w l} {
    global geo
    set params [dict merge [sky130::${device}_defaults] [list w $w l $l nx 1 m 1 guard 0 full_metal 1 vias 1]]
    box [um $x] 0um [um $x] 0um
    magic::gencell sky130::$device $name {*}$params
    check_size $name $w [expr {$l + $geo(res_height_extra)}]
}

proc capacitor {name x y side} {
    global geo plate_cover
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $side l $side nx 1 ny 1 ccov $plate_cover]]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
    check_size $name [expr {$side + $geo(cap_width_extra)}] [expr {$side + $geo(cap_height_extra)}]
}

# Draw one interdigitated pair of chains in a row, P N P N, with a dummy at each end
# Segment k of a chain is entered at the top when k is even and at the bottom when k is odd. Returns
# each chain's two ends as {x y end}, where end is top or bottom.
proc pair {prefix device x0 w l segments} {
    global geo res_spacing track_offset track_width dummies
    set pitch [expr {$w + $res_spacing}]
    set height [expr {$l + $geo(res_height_extra)}]
    set middle [expr {($geo(term_low) + $geo(term_high)) / 2.0}]
    set level(bottom) $middle
    set level(top) [expr {$height - $middle}]
    set shift(P) [expr {-$track_offset}]
    set shift(N) $track_offset
    for {set slot 0} {$slot < 2 * $segments + 2} {incr slot} {
        resistor ${prefix}_$slot $device [expr {$x0 + $slot * $pitch}] $w $l
    }
    lappend dummies [list [expr {$x0 + $w / 2.0}] $height]
    lappend dummies [list [expr {$x0 + (2 * $segments + 1) * $pitch + $w / 2.0}] $height]

    set ends {}
    foreach side {P N} first {1 2} {
        for {set k 0} {$k < $segments} {incr k} {
            set x [expr {$x0 + ($first + 2 * $k) * $pitch + $w / 2.0}]
            set exit [expr {$k % 2 ? "top" : "bottom"}]
            if {$k == 0} { dict set ends $side start [list $x $level(top) top] }
            if {$k == $segments - 1} {
                dict set ends $side end [list $x $level($exit) $exit]
                continue
            }

            # Join the exit to the next segment's entry on this chain's track
            set y [expr {$level($exit) + $shift($side)}]
            set next [expr {$x + 2 * $pitch}]
            stack $x $y 1 2
            stack $next $y 1 2
            hline metal2 [expr {$x - 0.15}] [expr {$next + 0.15}] $y $track_width
        }
    }
    return $ends
}

load output_filter -silent
set dummies {}

# Draw the resistor rows
set pitch1 [expr {$r1_w + $res_spacing}]
set pitch2 [expr {$r2_w + $res_spacing}]
set height1 [expr {$r1_l + $geo(res_height_extra)}]
set height2 [expr {$r2_l + $geo(res_height_extra)}]
set r2_x [expr {(2 * $r1_segments + 2) * $pitch1 - $res_spacing + $block_gap}]
set res_right [expr {$r2_x + (2 * $r2_segments + 1) * $pitch2 + $r2_w}]
set r1_ends [pair r1 $r1_device 0.0 $r1_w $r1_l $r1_segments]
set r2_ends [pair r2 $r2_device $r2_x $r2_w $r2_l $r2_segments]

# Set the buses above the rows
set res_top [expr {max($height1, $height2)}]
set index 0
foreach net {OUTP OUTN VDD ON OP} {
    set bus_y($net) [expr {$res_top + $bus_gap + $index * $bus_pitch}]
    incr index
}

# Set the capacitor block right of the risers
# Each row has an OP bus on one side and an ON bus on the other, so that both nets have two buses of
# one length, and both risers span the block.
set riser(ON) [expr {$res_right + $riser_gap}]
set riser(OP) [expr {$riser(ON) + $riser_pitch}]
set cap_x [expr {$riser(OP) + $riser_gap}]
set cap_width [expr {$c1_side + $geo(cap_width_extra)}]
set cap_height [expr {$c1_side + $geo(cap_height_extra)}]
set cap_pitch [expr {$cap_width + $cap_spacing}]
set cap_columns [llength [lindex $cap_map 0]]
set cap_right [expr {$cap_x + ($cap_columns - 1) * $cap_pitch + $cap_width}]
set half_cap_bus [expr {$cap_bus_width / 2.0}]
set bus_step [expr {$cap_bus_gap + $half_cap_bus}]
set row_y(0) 0.0
set row_y(1) [expr {$cap_height + 2 * ($cap_bus_gap + $cap_bus_width) + $cap_gap}]
set cap_bus(0,OP) [expr {-$bus_step}]
set cap_bus(0,ON) [expr {$cap_height + $bus_step}]
set cap_bus(1,OP) [expr {$row_y(1) - $bus_step}]
set cap_bus(1,ON) [expr {$row_y(1) + $cap_height + $bus_step}]
set cap_bottom [expr {$cap_bus(0,OP) - $half_cap_bus}]
set cap_top [expr {$cap_bus(1,ON) + $half_cap_bus}]
puts "output_filter: R1 pitch $pitch1 um, R2 pitch $pitch2 um, C1 in $cap_columns columns"

# Set the ring
set inner_left [expr {-$margin}]
set inner_right [expr {$cap_right + $margin}]
set inner_bottom [expr {min(0.0, $cap_bottom) - $margin}]
set inner_top [expr {max($bus_y(OP) + $bus_width / 2.0, $cap_top) + $margin}]
set outer_left [expr {$inner_left - $ring_width}]
set outer_right [expr {$inner_right + $ring_width}]
set outer_bottom [expr {$inner_bottom - $ring_width}]
set outer_top [expr {$inner_top + $ring_width}]

# Tie each dummy's ends to the ring
foreach dummy $dummies {
    lassign $dummy x height
    vline metal1 $x $inner_bottom [expr {$geo(term_high) - 0.1}] $tie_width
    vline metal1 $x [expr {$height - $geo(term_high) + 0.1}] $inner_top $tie_width
}

# Run each chain end up to its bus
# An end at the bottom rises beside the centre, clear of the top end's lane of the same segment.
proc lane {end net} {
    global bus_y lane_offset lane_width bus_right
    lassign $end x y side
    set x [expr {$side eq "top" ? $x - $lane_offset : $x + $lane_offset}]
    stack $x $y 1 3
    vline metal3 $x $y $bus_y($net) $lane_width
    stack $x $bus_y($net) 2 3
    if {![info exists bus_right($net)] || $x + 0.5 > $bus_right($net)} { set bus_right($net) [expr {$x + 0.5}] }
}
lane [dict get $r1_ends P start] VDD
lane [dict get $r1_ends N start] VDD
lane [dict get $r1_ends P end] OP
lane [dict get $r1_ends N end] ON
lane [dict get $r2_ends P start] OP
lane [dict get $r2_ends N start] ON
lane [dict get $r2_ends P end] OUTP
lane [dict get $r2_ends N end] OUTN

# Draw the buses out to the left edge, and OP and ON on to their risers
set bus_right(ON) [expr {$riser(ON) + 0.5}]
set bus_right(OP) [expr {$riser(OP) + 0.5}]
foreach net {OUTP OUTN VDD ON OP} {
    hline metal2 $outer_left $bus_right($net) $bus_y($net) $bus_width
}

# Draw the capacitor squares
# A P square has its top plate on OP and its bottom plate on ON, an N square the other way round. Each
# plate runs straight to its net's bus on its own row.
for {set row 0} {$row < 2} {incr row} {
    set y $row_y($row)
    for {set column 0} {$column < $cap_columns} {incr column} {
        set label [lindex $cap_map $row $column]
        if {$label eq "."} continue
        set x [expr {$cap_x + $column * $cap_pitch}]
        capacitor c1[string tolower $label]_${row}_$column $x $y $c1_side
        set top_net [expr {$label eq "P" ? "OP" : "ON"}]
        set bottom_net [expr {$label eq "P" ? "ON" : "OP"}]

        # Run the top plate out from its centre
        set bus $cap_bus($row,$top_net)
        set edge [expr {$bus < $y ? $y + $geo(plate_inset) + 0.1 : $y + $cap_height - $geo(plate_inset) - 0.1}]
        vline metal4 [expr {$x + $cap_height / 2.0}] $edge $bus $plate_strap

        # Run the bottom plate's contact strip out
        set bus $cap_bus($row,$bottom_net)
        set edge [expr {$bus < $y ? $y + $geo(strip_inset) + 0.1 : $y + $cap_height - $geo(strip_inset) - 0.1}]
        rect metal4 [expr {$x + $cap_width - $geo(strip_left)}] $edge [expr {$x + $cap_width - $geo(strip_right)}] $bus
    }
}

# Draw the capacitor buses and the risers to the resistor buses
foreach net {OP ON} {
    set x $riser($net)
    vline metal3 $x [expr {min($cap_bottom + 0.2, $bus_y($net))}] [expr {max($cap_top - 0.2, $bus_y($net))}] $riser_width
    stack $x $bus_y($net) 2 3
    for {set row 0} {$row < 2} {incr row} {
        hline metal4 [expr {$x - 0.3}] $cap_right $cap_bus($row,$net) $cap_bus_width
        stack $x $cap_bus($row,$net) 3 4
    }
}

# Draw the guard ring
tap_strip $outer_left $outer_bottom $inner_left $outer_top
tap_strip $inner_right $outer_bottom $outer_right $outer_top
tap_strip $outer_left $outer_bottom $outer_right $inner_bottom
tap_strip $outer_left $inner_top $outer_right $outer_top

# Label the ports in the schematic's order
set half_bus [expr {$bus_width / 2.0}]
set index 0
foreach net {VDD OP ON VSS OUTP OUTN} {
    incr index
    if {$net eq "VSS"} {
        pin VSS metal1 $outer_left $outer_bottom $inner_left $outer_top $index
    } else {
        pin $net metal2 $outer_left [expr {$bus_y($net) - $half_bus}] $inner_left [expr {$bus_y($net) + $half_bus}] $index
    }
}

# Write the GDS
select top cell
set bbox [box values]
puts "output_filter: [format {%.2f x %.2f um} [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]"
gds write $gds_out
puts "output_filter: wrote $gds_out"
quit -noprompt
