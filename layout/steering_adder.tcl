# Steering adder layout, shared by both kits

# Read sizes, map and geometry
# The kit script defines nfet and tap_strip before it sources this file. geo() and the pitches
# come from cinch_tone.cells.adder_layout, so edit them there and not here.
source $::env(CINCH_PARAMS)
units microns
set gds_out $::env(CINCH_GDS)

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# Place a square via with its pads
proc via1 {x y} {
    global geo
    set pad $geo(via1_pad)
    rect metal1 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y {size 0.3}} {
    set half [expr {$size / 2.0}]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc track {x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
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

proc lane {layer x y1 y2} {
    global geo
    set half [expr {$geo(${layer}_width) / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Check a generated device against the offsets in geo()
proc check_size {name w l} {
    global geo
    select cell $name
    lassign [box size] width height
    set expected_width [expr {$l + $geo(width_extra)}]
    set expected_height [expr {$w + $geo(height_extra)}]
    if {abs($width - $expected_width) > 0.001 || abs($height - $expected_height) > 0.001} {
        puts stderr "steering_adder: device $name is $width x $height um, expected $expected_width x $expected_height um"
        exit 1
    }
    select clear
}

# Check the plan's assumptions
if {$unit_l < $unit_l_min} {
    puts stderr "steering_adder: unit L of $unit_l um leaves no room for the five tracks"
    exit 1
}

load steering_adder -silent

# Array pitch and extent
set pitch_x [expr {max($unit_l + $column_gap, $column_pitch_min)}]
set pitch_y [expr {$unit_w + $row_gap}]
set rows [llength $unit_map]
set columns [llength [lindex $unit_map 0]]
set group_count [llength $groups]
set strip_y [expr {$geo(diff_low) + $unit_w / 2.0}]
set gate_low [expr {$unit_w + $geo(gate_low)}]
set gate_high [expr {$unit_w + $geo(gate_high)}]
set gate_y [expr {($gate_low + $gate_high) / 2.0}]
set drain_left [expr {$unit_l + $geo(drain_left)}]
set drain_right [expr {$unit_l + $geo(drain_right)}]
set pad $geo(via1_pad)
set array_right [expr {($columns - 1) * $pitch_x + $unit_l + $geo(width_extra)}]
set inner_left [expr {-$margin_left}]
set inner_right [expr {$array_right + $margin_right}]
set track_top [expr {($rows - 1) * $pitch_y}]
set inner_top [expr {$track_top + $unit_w + $margin_top}]
set switch_w [tcl::mathfunc::max {*}$switch_widths]
set switch_y [expr {-$switch_row_depth - $switch_w - $geo(height_extra)}]
set bus_op [expr {$switch_y - $bus_op_depth}]
set bus_on [expr {$switch_y - $bus_on_depth}]
set inner_bottom [expr {$switch_y - $margin_bottom}]
set outer_left [expr {$inner_left - $ring_width}]
set outer_right [expr {$inner_right + $ring_width}]
set outer_bottom [expr {$inner_bottom - $ring_width}]
set outer_top [expr {$inner_top + $ring_width}]
set bus_left [expr {$inner_left + 0.2}]
set bus_right [expr {$inner_right - 0.2}]
puts "steering_adder: $rows x $columns slots, pitch $pitch_x x $pitch_y um"

# Alternate the tail buses between metal3 and metal4, as the lanes above them alternate
proc bus_y {group} {
    global bus_depth bus_pitch
    return [expr {-$bus_depth - ($group - 1) * $bus_pitch}]
}

proc bus_metal {group} {
    return [expr {$group % 2 ? 3 : 4}]
}

# Hold VBIAS in the top margin, clear of every tail bus
set bus_vbias [expr {$track_top + $unit_w + $margin_top / 2.0}]
set half_bus [expr {$geo(bus_width) / 2.0}]

# Bring metal3 lanes down to metal2 above the top tail bus
# The drop keeps its pads a space clear of the pads of the top bus's vias, with 0.02 um to spare.
set lane_drop [expr {-$bus_depth + 0.02 + max($geo(metal3_pad) + $geo(metal3_space), $geo(metal2_pad) + $geo(metal2_space))}]

# Find the runs of units that each row's gate strap joins
set runs {}
for {set row 0} {$row < $rows} {incr row} {
    set start -1
    for {set column 0} {$column <= $columns} {incr column} {
        set label [expr {$column < $columns ? [lindex $unit_map $row $column] : "."}]
        if {$label ne "." && $start < 0} { set start $column }
        if {$label eq "." && $start >= 0} {
            lappend runs [list $row $start [expr {$column - 1}]]
            set start -1
        }
    }
}

# Cover every run with few bias lanes, nearest the centre first
set centre [expr {($columns - 1) / 2.0}]
set order {}
for {set column 0} {$column < $columns} {incr column} {
    lappend order [list $column [expr {abs($column - $centre)}]]
}
set order [lsort -real -index 1 $order]
set bias_columns {}
set open $runs
while {[llength $open]} {
    set best -1
    set best_count 0
    foreach entry $order {
        set column [lindex $entry 0]
        set count 0
        foreach run $open {
            lassign $run row start end
            if {$start <= $column && $column <= $end} { incr count }
        }
        if {$count > $best_count} {
            set best $column
            set best_count $count
        }
    }
    lappend bias_columns $best
    set still {}
    foreach run $open {
        lassign $run row start end
        if {!($start <= $best && $best <= $end)} { lappend still $run }
    }
    set open $still
}
set bias_lowest {}
foreach column $bias_columns {
    foreach run $runs {
        lassign $run row start end
        if {$start <= $column && $column <= $end && (![dict exists $bias_lowest $column] || $row < [dict get $bias_lowest $column])} {
            dict set bias_lowest $column $row
        }
    }
}
puts "steering_adder: bias lanes in columns [lsort -integer $bias_columns]"

# Draw units and dummies
set lowest_unit {}
set highest_unit {}
for {set row 0} {$row < $rows} {incr row} {
    set y0 [expr {$row * $pitch_y}]
    for {set column 0} {$column < $columns} {incr column} {
        set x0 [expr {$column * $pitch_x}]
        set label [lindex $unit_map $row $column]
        nfet xu_${row}_$column $x0 $y0 $unit_w $unit_l 1

        # Tie the source to the row rail
        set strip_bottom [expr {$y0 + $geo(strip_low) + 0.05}]
        rect metal1 [expr {$x0 + $geo(source_left)}] [expr {$y0 - 0.4}] [expr {$x0 + $geo(source_right)}] $strip_bottom
        if {$label eq "."} {
            # Tie gate and drain of a dummy to its source
            set top [expr {$y0 + $gate_high}]
            rect metal1 [expr {$x0 + $geo(source_left)}] [expr {$y0 + $unit_w}] [expr {$x0 + $geo(gate_left) + 0.09}] $top
            rect metal1 [expr {$x0 + $unit_l + $geo(gate_right) - 0.09}] [expr {$y0 + $unit_w}] [expr {$x0 + $drain_right}] $top
            rect metal1 [expr {$x0 + $drain_left}] [expr {$y0 - 0.4}] [expr {$x0 + $drain_right}] $strip_bottom
            continue
        }
        if {![dict exists $lowest_unit $column]} { dict set lowest_unit $column $row }
        dict set highest_unit $column $label $row

        # Join the drain to its group lane
        set slot [lsearch [lindex $lane_orders $column] $label]
        set lane_x [expr {$x0 + [lindex $lanes $slot]}]
        set strap_left [expr {min($lane_x - $pad, $x0 + $drain_left)}]
        set strap_right [expr {max($lane_x + $pad, $x0 + $drain_right)}]
        rect metal1 $strap_left [expr {$y0 + $strip_y - $pad}] $strap_right [expr {$y0 + $strip_y + $pad}]
        stack $lane_x [expr {$y0 + $strip_y}] 1 [string index [lindex $lane_layers $slot] end]

        # Join the gate to the bias lane
        if {[dict exists $bias_lowest $column]} {
            stack [expr {$x0 + $bias_lane}] [expr {$y0 + $gate_y}] 1 4
        }
        set right [lindex $unit_map $row [expr {$column + 1}]]
        if {$right ne "." && $right ne ""} {
            rect metal1 [expr {$x0 + $unit_l}] [expr {$y0 + $gate_low}] [expr {$x0 + $pitch_x + $geo(gate_left) + 0.1}] [expr {$y0 + $gate_high}]
        }
    }
}

# Draw row rails with substrate taps
for {set row 0} {$row < $rows} {incr row} {
    set y0 [expr {$row * $pitch_y}]
    tap_strip $inner_left [expr {$y0 - 0.75}] $inner_right [expr {$y0 - 0.33}]
}

# Run each group's lane from its top unit down to its bus
# A lane only runs where its group has units, and stops at its own bus.
foreach column [lsort -integer [dict keys $lowest_unit]] {
    set x0 [expr {$column * $pitch_x}]
    for {set group 1} {$group <= $group_count} {incr group} {
        set label [lindex $groups [expr {$group - 1}]]
        if {![dict exists $highest_unit $column $label]} continue
        set slot [lsearch [lindex $lane_orders $column] $label]
        set lane_x [expr {$x0 + [lindex $lanes $slot]}]
        set lane_top [expr {[dict get $highest_unit $column $label] * $pitch_y + $strip_y + $pad}]
        set bus [bus_y $group]
        if {[lindex $lane_layers $slot] eq "metal3"} {
            lane metal3 $lane_x [expr {$lane_drop - $geo(metal3_pad) / 2.0}] $lane_top
            stack $lane_x $lane_drop 2 3
            set lane_top $lane_drop
        }
        lane metal2 $lane_x [expr {$bus - $geo(metal2_pad) / 2.0}] $lane_top
        stack $lane_x $bus 2 [bus_metal $group]
    }
}

# Run each bias lane on metal4 up to the VBIAS bus
set bias_right $inner_left
foreach column $bias_columns {
    set lane_x [expr {$column * $pitch_x + $bias_lane}]
    set bottom [expr {[dict get $bias_lowest $column] * $pitch_y + $gate_y - $geo(metal3_pad) / 2.0}]
    lane metal4 $lane_x $bottom [expr {$bus_vbias + $half_bus}]
    stack $lane_x $bus_vbias 3 4
    set bias_right [expr {max($bias_right, $lane_x + 0.5)}]
}

proc pick_switches {wanted taken} {
    # Give each group in turn two clear lanes, and step back when a later group finds none
    global switch_pitch source_offset switch_reach inner_left inner_right
    if {![llength $wanted]} { return [list {}] }
    lassign [lindex $wanted 0] label own
    set clear {}
    foreach lane_x $own {
        set fits [expr {$lane_x - $source_offset > $inner_left + 0.5 && $lane_x + $switch_reach < $inner_right - 0.5}]
        foreach other $taken {
            if {abs($other - $lane_x) < $switch_pitch} { set fits 0 }
        }
        if {$fits} { lappend clear $lane_x }
    }
    for {set first 0} {$first < [llength $clear]} {incr first} {
        for {set second [expr {$first + 1}]} {$second < [llength $clear]} {incr second} {
            set pair [list [lindex $clear $first] [lindex $clear $second]]
            if {abs([lindex $pair 0] - [lindex $pair 1]) < $switch_pitch} continue
            set rest [pick_switches [lrange $wanted 1 end] [concat $taken $pair]]
            if {[llength $rest]} {
                return [list [dict merge [dict create $label [lsort -real $pair]] [lindex $rest 0]]]
            }
        }
    }
    return {}
}

# Put each switch under a lane of its own group, so that its source runs on in that lane
# Groups with the fewest lanes choose first, columns nearest the centre come first, and a group that
# finds no room takes a slot of a dummy column instead. Switches keep one switch pitch apart.
set switch_pitch [expr {$switch_l + $switch_gap}]
set source_offset [expr {($geo(source_left) + $geo(source_right)) / 2.0}]
set switch_reach [expr {$switch_l + $geo(drain_right) + 0.22 + $pad - $source_offset}]
set candidates {}
set spare {}
for {set column 0} {$column < $columns} {incr column} {
    set x0 [expr {$column * $pitch_x}]
    if {![dict exists $lowest_unit $column]} {
        for {set lane_x [expr {$x0 + $bias_lane}]} {$lane_x - $source_offset > $x0} {set lane_x [expr {$lane_x - $switch_pitch}]} {
            lappend spare $lane_x
        }
    }
}
foreach label $groups {
    set own {}
    foreach entry $order {
        set column [lindex $entry 0]
        if {[dict exists $highest_unit $column $label]} {
            lappend own [expr {$column * $pitch_x + [lindex $lanes [lsearch [lindex $lane_orders $column] $label]]}]
        }
    }
    lappend candidates [list $label $own]
}
set wanted {}
foreach entry [lsort -command {apply {{a b} {expr {[llength [lindex $a 1]] - [llength [lindex $b 1]]}}}} $candidates] {
    lassign $entry label own
    lappend wanted [list $label [concat $own $spare]]
}
set picked [pick_switches $wanted {}]
if {![llength $picked]} {
    puts stderr "steering_adder: the switch row has no room for [llength $groups] pairs"
    exit 1
}
set switch_lanes [lindex $picked 0]

# Draw the buses
for {set group 1} {$group <= $group_count} {incr group} {
    set y [bus_y $group]
    rect metal[bus_metal $group] $bus_left [expr {$y - $half_bus}] $bus_right [expr {$y + $half_bus}]
}
rect metal3 $outer_left [expr {$bus_vbias - $half_bus}] $bias_right [expr {$bus_vbias + $half_bus}]
rect metal3 $bus_left [expr {$bus_op - 0.25}] $outer_right [expr {$bus_op + 0.25}]
rect metal3 $bus_left [expr {$bus_on - 0.25}] $outer_right [expr {$bus_on + 0.25}]

# Place switch pairs on their source lanes
set switch_right -1e9
for {set group 1} {$group <= $group_count} {incr group} {
    foreach side {P N} lane_x [dict get $switch_lanes [lindex $groups [expr {$group - 1}]]] {
        set x [expr {$lane_x - $source_offset}]
        set name xs[string tolower $side]$group
        set width [lindex $switch_widths [expr {$group - 1}]]
        nfet $name $x $switch_y $width $switch_l 0
        set middle [expr {$switch_y + $geo(switch_diff_low) + $width / 2.0}]

        # Source up to its tail bus
        via1 $lane_x [expr {$middle + 0.3}]
        set bus [bus_y $group]
        lane metal2 $lane_x [expr {$middle + 0.1}] [expr {$bus + $geo(metal2_pad) / 2.0}]
        stack $lane_x $bus 2 [bus_metal $group]

        # Drain down to its output bus
        set drain_pad [expr {$x + $switch_l + $geo(drain_left)}]
        set drain_x [expr {$x + $switch_l + $geo(drain_right) + 0.22}]
        rect metal1 $drain_pad [expr {$middle - 0.3 - $pad}] [expr {$drain_x + $pad}] [expr {$middle - 0.3 + $pad}]
        via1 $drain_x [expr {$middle - 0.3}]
        set output [expr {$side eq "P" ? $bus_op : $bus_on}]
        track $drain_x [expr {$output - 0.25}] [expr {$middle - 0.1}]
        via2 $drain_x $output

        # Gate down to the cell edge
        set gate_x [expr {$x + $geo(gate_pad_x) + $switch_l / 2.0}]
        via1 $gate_x [expr {$switch_y + $geo(gate_pad_y)}]
        set pin_name [expr {$side eq "P" ? "D$group" : "D${group}B"}]
        track $gate_x $outer_bottom [expr {$switch_y + $geo(gate_pad_y) + 0.3}]
        lappend gate_pins [list $pin_name $gate_x]
        set switch_right [expr {max($switch_right, $drain_x + $pad)}]
    }
}
if {$switch_right > $inner_right - 0.5} {
    puts stderr "steering_adder: the switch row runs past the ring"
    exit 1
}

# Draw the guard ring
tap_strip $outer_left $outer_bottom $inner_left $outer_top
tap_strip $inner_right $outer_bottom $outer_right $outer_top
tap_strip $outer_left $outer_bottom $outer_right $inner_bottom
tap_strip $outer_left $inner_top $outer_right $outer_top

# Label the ports
set index 1
pin VSS metal1 $outer_left $outer_bottom $inner_left $outer_top $index
incr index
pin VBIAS metal3 $outer_left [expr {$bus_vbias - $half_bus}] $inner_left [expr {$bus_vbias + $half_bus}] $index
foreach entry [lsort -index 0 $gate_pins] {
    lassign $entry name gate_x
    incr index
    pin $name metal2 [expr {$gate_x - 0.15}] $outer_bottom [expr {$gate_x + 0.15}] $inner_bottom $index
}
incr index
pin OP metal3 $inner_right [expr {$bus_op - 0.25}] $outer_right [expr {$bus_op + 0.25}] $index
incr index
pin ON metal3 $inner_right [expr {$bus_on - 0.25}] $outer_right [expr {$bus_on + 0.25}] $index

# Write the GDS
select top cell
set bbox [box values]
puts "steering_adder: [format {%.2f x %.2f um} [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]"
gds write $gds_out
puts "steering_adder: wrote $gds_out"
quit -noprompt
