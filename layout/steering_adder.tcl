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

proc via2 {x y} {
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc track {x y1 y2} {
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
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
set inner_top [expr {($rows - 1) * $pitch_y + $unit_w + $margin_top}]
set bus_vbias [expr {-$bus_vbias_depth}]
set switch_w [tcl::mathfunc::max {*}$switch_widths]
set switch_y [expr {-$switch_row_depth - $switch_w - $geo(height_extra)}]
set bus_op [expr {$switch_y - $bus_op_depth}]
set bus_on [expr {$switch_y - $bus_on_depth}]
set inner_bottom [expr {$switch_y - $margin_bottom}]
set outer_left [expr {$inner_left - $ring_width}]
set outer_right [expr {$inner_right + $ring_width}]
set outer_bottom [expr {$inner_bottom - $ring_width}]
set outer_top [expr {$inner_top + $ring_width}]
puts "steering_adder: $rows x $columns slots, pitch $pitch_x x $pitch_y um"

proc bus_y {index} {
    global bus_vbias bus_pitch
    return [expr {$bus_vbias - $index * $bus_pitch}]
}

# Draw units and dummies
set unit_columns {}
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
        if {[lsearch $unit_columns $column] < 0} { lappend unit_columns $column }

        # Join the drain to its group track
        set group [lsearch $groups $label]
        set track_x [expr {$x0 + 0.95 + 0.7 * $group}]
        rect metal1 [expr {$track_x - $pad}] [expr {$y0 + $strip_y - $pad}] [expr {$x0 + $drain_right}] [expr {$y0 + $strip_y + $pad}]
        via1 $track_x [expr {$y0 + $strip_y}]

        # Join the gate to the bias track
        via1 [expr {$x0 + 3.75}] [expr {$y0 + $gate_y}]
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

# Run group and bias tracks down to their buses
set track_top [expr {($rows - 1) * $pitch_y}]
set busy {}
foreach column [lsort -integer $unit_columns] {
    set x0 [expr {$column * $pitch_x}]
    for {set index 0} {$index < 5} {incr index} {
        set track_x [expr {$x0 + 0.95 + 0.7 * $index}]
        set bus [expr {$index == 4 ? 0 : $index + 1}]
        set bottom [expr {[bus_y $bus] - 0.25}]
        track $track_x $bottom $track_top
        via2 $track_x [bus_y $bus]
    }
    lappend busy [list [expr {$x0 + 0.6}] [expr {$x0 + 4.1}]]
}

# Draw the buses
for {set bus 0} {$bus < 5} {incr bus} {
    set y [bus_y $bus]
    set left [expr {$bus == 0 ? $outer_left : $inner_left + 0.2}]
    rect metal3 $left [expr {$y - 0.25}] [expr {$inner_right - 0.2}] [expr {$y + 0.25}]
}
rect metal3 [expr {$inner_left + 0.2}] [expr {$bus_op - 0.25}] $outer_right [expr {$bus_op + 0.25}]
rect metal3 [expr {$inner_left + 0.2}] [expr {$bus_on - 0.25}] $outer_right [expr {$bus_on + 0.25}]

# Place switch pairs clear of the tracks
set switch_pitch [expr {$switch_l + $switch_gap}]
set x [expr {$inner_left + 0.6}]
set switch_names {}
for {set group 1} {$group <= [llength $groups]} {incr group} {
    lappend switch_names [list P $group] [list N $group]
}
foreach entry $switch_names {
    lassign $entry side group
    set moved 1
    while {$moved} {
        set moved 0
        foreach span $busy {
            lassign $span low high
            if {$x + 0.3 > $low && $x - 0.01 < $high} {
                set x [expr {$high + 0.01}]
                set moved 1
            }
        }
    }
    set name xs[string tolower $side]$group
    set width [lindex $switch_widths [expr {$group - 1}]]
    nfet $name $x $switch_y $width $switch_l 0
    set middle [expr {$switch_y + $geo(switch_diff_low) + $width / 2.0}]

    # Source up to its group bus
    set source_x [expr {$x + ($geo(source_left) + $geo(source_right)) / 2.0}]
    via1 $source_x [expr {$middle + 0.3}]
    set bus [bus_y $group]
    track $source_x [expr {$middle + 0.1}] [expr {$bus + 0.25}]
    via2 $source_x $bus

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

    set x [expr {$x + $switch_pitch}]
}
if {$x > $inner_right - 0.5} {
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
set y [bus_y 0]
pin VBIAS metal3 $outer_left [expr {$y - 0.25}] $inner_left [expr {$y + 0.25}] $index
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
