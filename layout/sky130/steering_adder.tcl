# SKY130 steering adder layout
source $::env(CINCH_PARAMS)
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
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc track {x y1 y2} {
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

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

proc nfet {name x y w l gate_top} {
    set params [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 topc $gate_top botc [expr {1 - $gate_top}] full_metal 1]]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name {*}$params
    select cell $name
    set size [box size]
    set expected [list [expr {round(($l + 0.58) * 200)}] [expr {round(($w + 0.57) * 200)}]]
    if {$size ne $expected} {
        puts stderr "steering_adder: device $name is $size internal units, expected $expected"
        exit 1
    }
    select clear
}

# Check the plan's assumptions
if {$unit_l < 3.6} {
    puts stderr "steering_adder: unit L of $unit_l um leaves no room for the five tracks"
    exit 1
}

load steering_adder -silent

# Array pitch and extent
set pitch_x [expr {max($unit_l + 1.0, 5.0)}]
set pitch_y [expr {$unit_w + 1.6}]
set rows [llength $unit_map]
set columns [llength [lindex $unit_map 0]]
set strip_y [expr {0.13 + $unit_w / 2.0}]
set gate_y [expr {$unit_w + 0.405}]
set drain_x [expr {$unit_l + 0.435}]
set ring_width 0.8
set array_right [expr {($columns - 1) * $pitch_x + $unit_l + 0.58}]
set inner_left -1.0
set inner_right [expr {$array_right + 1.0}]
set inner_top [expr {($rows - 1) * $pitch_y + $unit_w + 1.2}]
set bus_vbias -1.6
set bus_pitch 1.0
set switch_y [expr {-6.3 - $switch_w - 0.57}]
set bus_op [expr {$switch_y - 0.8}]
set bus_on [expr {$switch_y - 1.8}]
set inner_bottom [expr {$switch_y - 2.6}]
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
        rect metal1 [expr {$x0 + 0.03}] [expr {$y0 - 0.4}] [expr {$x0 + 0.26}] [expr {$y0 + 0.13}]
        if {$label eq "."} {
            # Tie gate and drain of a dummy to its source
            set top [expr {$y0 + $unit_w + 0.52}]
            rect metal1 [expr {$x0 + 0.03}] [expr {$y0 + $unit_w}] [expr {$x0 + 0.40}] $top
            rect metal1 [expr {$x0 + $unit_l + 0.18}] [expr {$y0 + $unit_w}] [expr {$x0 + $unit_l + 0.55}] $top
            rect metal1 [expr {$x0 + $unit_l + 0.32}] [expr {$y0 - 0.4}] [expr {$x0 + $unit_l + 0.55}] [expr {$y0 + 0.13}]
            continue
        }
        if {[lsearch $unit_columns $column] < 0} { lappend unit_columns $column }

        # Join the drain to its group track
        set group [lsearch $groups $label]
        set track_x [expr {$x0 + 0.95 + 0.7 * $group}]
        rect metal1 [expr {$track_x - 0.16}] [expr {$y0 + $strip_y - 0.16}] [expr {$x0 + $unit_l + 0.55}] [expr {$y0 + $strip_y + 0.16}]
        via1 $track_x [expr {$y0 + $strip_y}]

        # Join the gate to the bias track
        via1 [expr {$x0 + 3.75}] [expr {$y0 + $gate_y}]
        set right [lindex $unit_map $row [expr {$column + 1}]]
        if {$right ne "." && $right ne ""} {
            rect metal1 [expr {$x0 + $unit_l}] [expr {$y0 + $unit_w + 0.29}] [expr {$x0 + $pitch_x + 0.5}] [expr {$y0 + $unit_w + 0.52}]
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
set switch_pitch [expr {$switch_l + 1.8}]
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
    nfet $name $x $switch_y $switch_w $switch_l 0
    set middle [expr {$switch_y + 0.44 + $switch_w / 2.0}]

    # Source up to its group bus
    set source_x [expr {$x + 0.145}]
    via1 $source_x [expr {$middle + 0.3}]
    set bus [bus_y $group]
    track $source_x [expr {$middle + 0.1}] [expr {$bus + 0.25}]
    via2 $source_x $bus

    # Drain down to its output bus
    set drain_pad [expr {$x + $switch_l + 0.32}]
    set drain_x [expr {$x + $switch_l + 0.7}]
    rect metal1 $drain_pad [expr {$middle - 0.46}] [expr {$drain_x + 0.16}] [expr {$middle - 0.14}]
    via1 $drain_x [expr {$middle - 0.3}]
    set output [expr {$side eq "P" ? $bus_op : $bus_on}]
    track $drain_x [expr {$output - 0.25}] [expr {$middle - 0.1}]
    via2 $drain_x $output

    # Gate down to the cell edge
    set gate_x [expr {$x + 0.29 + $switch_l / 2.0}]
    via1 $gate_x [expr {$switch_y + 0.165}]
    set pin_name [expr {$side eq "P" ? "D$group" : "D${group}B"}]
    track $gate_x $outer_bottom [expr {$switch_y + 0.45}]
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
puts "steering_adder: [format {%.2f x %.2f um} [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]"
gds write $gds_out
puts "steering_adder: wrote $gds_out"
quit -noprompt
