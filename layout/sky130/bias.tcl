# SKY130 bias cell layout

# Read sizes and pitches
# cinch_tone.cells.bias_layout writes them from the design file, so edit them there and not here.
source $::env(CINCH_PARAMS)
units microns
set gds_out $::env(CINCH_GDS)

# Set the generators' terminal offsets and the kit's via pads, in um
# check_size stops the build when a generator's outline drifts from these.
array set nfet_at {
    width_extra 0.58 height_extra 0.57 strip_low 0.13 source_left 0.03 source_right 0.26
    drain_left 0.32 drain_right 0.55 gate_left 0.31 gate_right 0.27 gate_low 0.29 gate_high 0.52
}
array set pfet_at {
    width_extra 0.94 height_extra 0.81 strip_low 0.31 source_left 0.21 source_right 0.44
    drain_left 0.5 drain_right 0.73 gate_left 0.49 gate_right 0.45 gate_low 0.515 gate_high 0.745
}
array set res_at {
    height_extra 4.16 pad_inset 0.05 pad_low 0.1 pad_high 2.1 top_low 2.06 top_high 4.1
    fold_gap 0.48 fold_height_extra 2.68 fold_length 0.99 length_grid 0.01
}
array set cap_at {
    width_extra 1.86 height_extra 0.4 plate_high 0.005 contact_left 1.0
    bottom_rise 0.9 top_rise 2.4 top_inset 0.4 place_step 0.1
}
array set geo {
    via1_pad 0.16 via1_size 0.26 metal2_pad 0.38 via2_size 0.28 metal3_pad 0.5 via3_size 0.32 metal4_pad 0.46
    metal2_width 0.3 metal4_width 0.5 lane_offset 1.0 well_margin 0.4 split_gap 0.9 gate_via_rise 0.215
}

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Stack vias from one metal up to another, with a pad on every metal
proc stack {x y low high} {
    global geo
    if {$low == 1} {
        square metal1 $x $y [expr {2 * $geo(via1_pad)}]
        square via1 $x $y $geo(via1_size)
    }
    for {set metal [expr {max($low, 2)}]} {$metal <= $high} {incr metal} {
        square metal$metal $x $y $geo(metal${metal}_pad)
        if {$metal < $high} { square via$metal $x $y $geo(via${metal}_size) }
    }
}

proc check_size {name width height} {
    select cell $name
    lassign [box size] drawn_width drawn_height
    if {abs($drawn_width - $width) > 0.001 || abs($drawn_height - $height) > 0.001} {
        puts stderr "bias: device $name is $drawn_width x $drawn_height um, expected $width x $height um"
        exit 1
    }
    select clear
}

proc generate {device name x y params width height} {
    set params [dict merge [sky130::${device}_defaults] $params]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$params
    check_size $name $width $height
}

# Note a lane on metal2 from a via up or down to its net's track
set lanes {}
proc lane {net x y} {
    global lanes
    stack $x $y 1 2
    lappend lanes [list $net $x $y]
}

# Draw a p+ or n+ tap under li1 and metal1
proc tap_strip {kind x1 y1 x2 y2} {
    rect ${kind}tap $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set yc [expr {($y1 + $y2) / 2.0}]
    set xc [expr {($x1 + $x2) / 2.0}]
    if {$x2 - $x1 >= $y2 - $y1} {
        rect ${kind}tapc [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
        rect viali [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
    } else {
        rect ${kind}tapc [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
        rect viali [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
    }
}

proc tap_ring {kind x1 y1 x2 y2 width} {
    tap_strip $kind $x1 $y1 [expr {$x1 + $width}] $y2
    tap_strip $kind [expr {$x2 - $width}] $y1 $x2 $y2
    tap_strip $kind $x1 $y1 $x2 [expr {$y1 + $width}]
    tap_strip $kind $x1 [expr {$y2 - $width}] $x2 $y2
}

proc size {name key} {
    global devices
    return [dict get $devices $name $key]
}

proc net {name index} {
    global devices
    return [lindex [dict get $devices $name nets] $index]
}

# Draw an nfet of the lower row with its source on the ring, or on a lane when it is not VSS
# The drain reaches a lane right of the device through a strap, which keeps the drain lane clear of
# the gate lane on short devices.
proc nfet {name instance x y} {
    global nfet_at geo ring_width
    set w [size $name w]
    set l [size $name l]
    lassign [dict get $::devices $name nets] drain gate source
    generate sky130_fd_pr__nfet_01v8 $instance $x $y [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1] \
        [expr {$l + $nfet_at(width_extra)}] [expr {$w + $nfet_at(height_extra)}]
    set strap_low [expr {$y + $nfet_at(strip_low)}]
    set strap_high [expr {$strap_low + 2 * $geo(via1_pad)}]
    set strap_y [expr {($strap_low + $strap_high) / 2.0}]

    # Tie the gate
    set gate_x [expr {$x + ($nfet_at(gate_left) + $l + $nfet_at(gate_right)) / 2.0}]
    lane $gate $gate_x [expr {$y + $w + $nfet_at(gate_low) + $geo(gate_via_rise)}]

    # Tie the drain
    set drain_x [expr {$x + $l + $geo(lane_offset)}]
    rect metal1 [expr {$x + $l + $nfet_at(drain_left)}] $strap_low $drain_x $strap_high
    lane $drain $drain_x $strap_y

    # Tie the source
    if {$source eq "VSS"} {
        rect metal1 [expr {$x + $nfet_at(source_left)}] [expr {$strap_low + 0.1}] [expr {$x + $nfet_at(source_right)}] -0.1
    } else {
        set source_x [expr {$x - $geo(lane_offset) + $nfet_at(source_right)}]
        rect metal1 $source_x $strap_low [expr {$x + $nfet_at(source_right)}] $strap_high
        lane $source $source_x $strap_y
    }
    return [expr {$drain_x + $geo(via1_pad)}]
}

# Check the device table
foreach name {MP0 MP1 MP2 MP3 MAMP MBIAS RBIAS CMILLER CAMP RZERO MREP MREF CHOLD MSHIFT MSINK MSTART1 MSTART2 MSTART3
        MSTART4} {
    if {![dict exists $devices $name]} {
        puts stderr "bias: the parameters have no device $name"
        exit 1
    }
}
foreach name [dict keys $devices] {
    if {[size $name count] > 1 && [size $name kind] ne "nfet" && $name ni {RBIAS CAMP}} {
        puts stderr "bias: $name is drawn as one device, not [size $name count]"
        exit 1
    }
}

load bias -silent
set y0 $ring_gap

# Place the pfets in their n-well left of the p+ ring
# MP0 to MP3 sit between dummies, their gates joined by one strap above the row, and the start-up
# load sits past a tap that splits the well.
set mirror_l [size MP0 l]
set mirror_pitch [expr {$mirror_l + $mirror_pitch_extra}]
set well_left 0.0
set xp [expr {$well_left + $ring_width + $ring_gap}]
set mirror {}
for {set index 0} {$index < $mirror_dummies} {incr index} { lappend mirror dummy }
lappend mirror MP0 MP1 MP2 MP3
for {set index 0} {$index < $mirror_dummies} {incr index} { lappend mirror dummy }
set pfets {}
set index 0
foreach name $mirror {
    lappend pfets [list $name [expr {$name eq "dummy" ? "xdummy$index" : "x[string tolower $name]"}] $xp [size MP0 w] $mirror_l]
    set xp [expr {$xp + $mirror_pitch}]
    incr index
}
set split_x [expr {$xp - $mirror_pitch + $mirror_l + $pfet_at(width_extra) + $geo(split_gap)}]
set xp [expr {$xp + $group_gap}]
lappend pfets [list MSTART3 xmstart3 $xp [size MSTART3 w] [size MSTART3 l]]
set well_right [expr {$xp + [size MSTART3 l] + $pfet_at(width_extra) + $ring_gap + $ring_width}]
set pfet_top $y0
foreach entry $pfets {
    lassign $entry name instance xp w l
    generate sky130_fd_pr__pfet_01v8 $instance $xp $y0 [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1] \
        [expr {$l + $pfet_at(width_extra)}] [expr {$w + $pfet_at(height_extra)}]
    set pfet_top [expr {max($pfet_top, $y0 + $w + $pfet_at(height_extra))}]
}

# Draw the n-taps round the well and across it
set well_bottom [expr {-$ring_width}]
set well_top [expr {$pfet_top + $ring_gap + $ring_width}]
tap_ring n $well_left $well_bottom $well_right $well_top $ring_width
tap_strip n $split_x $well_bottom [expr {$split_x + $ring_width}] $well_top
rect nwell [expr {$well_left - $geo(well_margin)}] [expr {$well_bottom - $geo(well_margin)}] \
    [expr {$well_right + $geo(well_margin)}] [expr {$well_top + $geo(well_margin)}]
set vdd_y [expr {$well_bottom + $ring_width / 2.0}]
set well_rail [expr {$well_top - $ring_width / 2.0}]
lane VDD [expr {$well_left + $ring_width / 2.0}] $well_rail

# Tie each pfet's terminals
# Sources and dummies go down to the ring's lower side, and drains up to their lanes.
foreach entry $pfets {
    lassign $entry name instance xp w l
    set strip_low [expr {$y0 + $pfet_at(strip_low)}]
    set strip_high [expr {$strip_low + $w}]
    set gate_low [expr {$y0 + $w + $pfet_at(gate_low)}]
    set gate_high [expr {$y0 + $w + $pfet_at(gate_high)}]
    set drain_left [expr {$xp + $l + $pfet_at(drain_left)}]
    set drain_right [expr {$xp + $l + $pfet_at(drain_right)}]
    set gate_x [expr {$xp + ($pfet_at(gate_left) + $l + $pfet_at(gate_right)) / 2.0}]
    rect metal1 [expr {$xp + $pfet_at(source_left)}] $vdd_y [expr {$xp + $pfet_at(source_right)}] [expr {$strip_low + 0.1}]
    if {$name eq "dummy"} {
        rect metal1 $drain_left $vdd_y $drain_right [expr {$strip_low + 0.1}]
        rect metal1 [expr {$xp + $pfet_at(gate_left)}] $gate_low [expr {$xp + $l + $pfet_at(gate_right)}] $well_rail
        continue
    }
    lassign [dict get $devices $name nets] drain gate
    if {$name eq "MP0"} {
        rect metal1 $drain_left [expr {$strip_high - 0.1}] $drain_right $gate_high
        lane $gate $gate_x [expr {$gate_high - $geo(via1_pad) + 0.05}]
        set strap_left [expr {$xp + $pfet_at(gate_left)}]
        set strap_low $gate_low
        set strap_high $gate_high
        continue
    }
    lane $drain [expr {($drain_left + $drain_right) / 2.0}] [expr {$strip_high - $geo(via1_pad)}]
    if {$name eq "MSTART3"} {
        lane $gate $gate_x [expr {$gate_high - $geo(via1_pad) + 0.05}]
    } else {
        set strap_right [expr {$xp + $l + $pfet_at(gate_right)}]
    }
}
rect metal1 $strap_left $strap_low $strap_right $strap_high

# Start the p+ ring's inside past the well
set inner_left [expr {$well_right + $geo(well_margin) + $well_gap + $ring_width}]
set x [expr {$inner_left + $ring_gap}]
set row_top $well_top

# Draw the loop's nfets
set loop_left $x
set loop_top $y0
foreach name {MAMP MBIAS MSTART2 MSTART1 MSTART4} {
    if {[net $name 2] ne "VSS"} { set x [expr {$x + $geo(lane_offset)}] }
    set right [nfet $name x[string tolower $name] $x $y0]
    set loop_top [expr {max($loop_top, $y0 + [size $name w] + $nfet_at(height_extra) + 0.5)}]
    set x [expr {$right + $device_gap}]
}
set loop_right [expr {$x - $device_gap}]
set x [expr {$x + $group_gap - $device_gap}]

# Fold the zero resistor once, so that both ends sit at the bottom
# The kit's generator takes l of one leg and bends the body at the top. Magic counts the bend as
# fold_length more body, so each leg is drawn half that shorter, on the generator's 0.01 um grid.
set w [size RZERO w]
set l [size RZERO l]
set width [expr {2 * $w + $res_at(fold_gap)}]
set leg [expr {round(($l - $res_at(fold_length)) / 2.0 / $res_at(length_grid)) * $res_at(length_grid)}]
generate [expr {$w < 1 ? "sky130_fd_pr__res_high_po_0p69" : "sky130_fd_pr__res_high_po_2p85"}] xrzero $x $y0 \
    [list w $w l $leg nx 2 snake 1 guard 0 full_metal 1] $width [expr {$leg + $res_at(fold_height_extra)}]
set pad_y [expr {$y0 + ($res_at(pad_low) + $res_at(pad_high)) / 2.0}]

# Cover both ends with metal1, which the folded generator leaves at li1
foreach left [list $x [expr {$x + $width - $w}]] {
    set middle [expr {$left + $w / 2.0}]
    rect viali [expr {$middle - 0.085}] [expr {$y0 + $res_at(pad_low) + 0.2}] \
        [expr {$middle + 0.085}] [expr {$y0 + $res_at(pad_high) - 0.2}]
    rect metal1 [expr {$left + $res_at(pad_inset)}] [expr {$y0 + $res_at(pad_low)}] \
        [expr {$left + $w - $res_at(pad_inset)}] [expr {$y0 + $res_at(pad_high)}]
}
lane [net RZERO 1] [expr {$x + $w / 2.0}] $pad_y
set end_x [expr {$x + $width + $geo(lane_offset)}]
rect metal1 [expr {$x + $width - $w + $res_at(pad_inset)}] [expr {$pad_y - 0.2}] $end_x [expr {$pad_y + 0.2}]
lane [net RZERO 0] $end_x $pad_y
set row_top [expr {max($row_top, $y0 + $leg + $res_at(fold_height_extra))}]
set x [expr {$end_x + $group_gap}]

# Draw the bias resistor as a chain of segments, both ends at the top
# Neighbours join at the bottom from the first pair on and at the top from the second, so the chain
# starts at the top of the first segment (VSS) and ends at the top of the last (X).
set w [size RBIAS w]
set l [size RBIAS l]
set segments [size RBIAS count]
if {$segments % 2 == 1} {
    puts stderr "bias: an odd count of bias resistor segments leaves the chain's ends apart"
    exit 1
}
set pitch [expr {$w + $resistor_gap}]
set resistor_left $x
set resistor_right [expr {$x + ($segments - 1) * $pitch + $w}]
for {set index 0} {$index < $segments} {incr index} {
    generate sky130_fd_pr__res_high_po_2p85 xrbias$index [expr {$x + $index * $pitch}] $y0 \
        [list w $w l $l nx 1 guard 0 full_metal 1] $w [expr {$l + $res_at(height_extra)}]
}
for {set index 0} {$index < $segments - 1} {incr index} {
    set left [expr {$x + $index * $pitch + $res_at(pad_inset)}]
    set right [expr {$x + ($index + 1) * $pitch + $w - $res_at(pad_inset)}]
    if {$index % 2} {
        rect metal1 $left [expr {$y0 + $l + $res_at(top_low)}] $right [expr {$y0 + $l + $res_at(top_high)}]
    } else {
        rect metal1 $left [expr {$y0 + $res_at(pad_low)}] $right [expr {$y0 + $res_at(pad_high)}]
    }
}
set top_y [expr {$y0 + $l + ($res_at(top_low) + $res_at(top_high)) / 2.0}]
lane [net RBIAS 1] [expr {$x + $w / 2.0}] $top_y
lane [net RBIAS 0] [expr {$x + ($segments - 1) * $pitch + $w / 2.0}] $top_y
set row_top [expr {max($row_top, $y0 + $l + $res_at(height_extra))}]
set x [expr {$x + ($segments - 1) * $pitch + $w + $group_gap}]

# Draw the reference units next to the resistor, then the replica, the sink and the shifter
set reference_left $x
set reference_top $y0
foreach name {MREF MREP MSINK MSHIFT} {
    for {set index 0} {$index < [size $name count]} {incr index} {
        if {[net $name 2] ne "VSS"} { set x [expr {$x + $geo(lane_offset)}] }
        set right [nfet $name x[string tolower $name]$index $x $y0]
        set reference_top [expr {max($reference_top, $y0 + [size $name w] + $nfet_at(height_extra) + 0.5)}]
        set x [expr {$right + $device_gap}]
    }
}
set reference_right [expr {$x - $device_gap}]
set row_top [expr {max($row_top, $reference_top)}]
set inner_right [expr {$reference_right + $ring_gap}]

# Lay each capacitor over a group of devices
# The Miller capacitor covers the loop's nfets, the hold capacitor the reference units and the
# amplifier's gate capacitor the bias resistor, whose only metal below is metal1 at its heads. Each
# plate reaches a lane above its capacitor, the top plate through metal4 off its right edge, and the
# capacitor moves right until both lanes clear every lane drawn so far, since each runs up to the
# channel.
proc lanes_clear {candidates} {
    global lanes lane_pitch_min
    foreach candidate $candidates {
        lassign $candidate net x y
        foreach entry $lanes {
            lassign $entry other other_x
            if {abs($other_x - $x) < $lane_pitch_min} { return 0 }
        }
    }
    return 1
}

proc capacitor {name instance left right y} {
    global cap_at geo
    set side [size $name w]
    set width [expr {$side + $cap_at(width_extra)}]
    set height [expr {[size $name l] + $cap_at(height_extra)}]
    set upper [expr {$y + $height}]
    set bottom_y [expr {$upper + $cap_at(bottom_rise)}]
    set reach [expr {$upper + $cap_at(top_rise)}]
    for {set x $left} {$x + $width <= $right} {set x [expr {$x + $cap_at(place_step)}]} {
        set bottom_x [expr {$x + $side + ($cap_at(contact_left) + $cap_at(width_extra)) / 2.0}]
        set top_x [expr {$x + $side + $cap_at(plate_high) - $cap_at(top_inset)}]
        set wanted [list [list [net $name 1] $bottom_x $bottom_y] [list [net $name 0] $top_x $reach]]
        if {[lanes_clear $wanted]} break
    }
    if {$x + $width > $right} {
        puts stderr "bias: $name finds no place over its devices whose lanes clear theirs"
        exit 1
    }
    generate sky130_fd_pr__cap_mim_m3_1 $instance $x $y [list w $side l [size $name l] nx 1 ny 1] $width $height

    # Bottom plate up on metal3
    rect metal3 [expr {$x + $side + $cap_at(contact_left)}] [expr {$upper - 0.2}] \
        [expr {$x + $width}] [expr {$bottom_y + $geo(metal3_pad) / 2.0}]
    stack $bottom_x $bottom_y 2 3

    # Top plate up on metal4
    set half [expr {$geo(metal4_width) / 2.0}]
    rect metal4 [expr {$top_x - $half}] [expr {$upper - 2 * $cap_at(top_inset)}] [expr {$top_x + $half}] $reach
    stack $top_x $reach 2 4
    lappend ::lanes {*}$wanted
    set ::cap_right [expr {$x + $width}]
    return [expr {$reach + $geo(metal4_pad)}]
}
set top [capacitor CMILLER xcmiller $loop_left $loop_right [expr {$loop_top + $cap_gap}]]
set row_top [expr {max($row_top, $top)}]
set top [capacitor CHOLD xchold $reference_left $reference_right [expr {$reference_top + $cap_gap}]]
set row_top [expr {max($row_top, $top)}]

# Lay CAMP's squares side by side over the bias resistor, in a new row above when the next one does not fit
set left $resistor_left
set y $y0
set square_width [expr {[size CAMP w] + $cap_at(width_extra)}]
for {set index 0} {$index < [size CAMP count]} {incr index} {
    if {$index > 0 && $left + $square_width > $resistor_right} {
        set left $resistor_left
        set y [expr {$top + $cap_gap}]
    }
    set top [capacitor CAMP xcamp$index $left $resistor_right $y]
    set row_top [expr {max($row_top, $top)}]
    set left [expr {$cap_right + $cap_gap}]
}

# Draw the p+ ring round the nfets and resistors
set inner_top [expr {$row_top + $ring_gap}]
set outer_left [expr {$inner_left - $ring_width}]
set outer_right [expr {$inner_right + $ring_width}]
set outer_bottom [expr {-$ring_width}]
set outer_top [expr {$inner_top + $ring_width}]
tap_ring p $outer_left $outer_bottom $outer_right $outer_top $ring_width
set ring_y [expr {$inner_top + $ring_width / 2.0}]
lane VSS [expr {$outer_left + $ring_width / 2.0}] $ring_y
lane VSS [expr {$outer_right - $ring_width / 2.0}] $ring_y

# Order the channel's tracks from the ring up
# VBIAS runs between two VSS shields and leaves on the right.
set track_nets {VSS G A X DTOP AZ TREF ST VDD}
set track_y {}
for {set index 0} {$index < [llength $track_nets]} {incr index} {
    dict set track_y [lindex $track_nets $index] [expr {$outer_top + $channel_margin + $index * $track_pitch}]
}
set shield_low [expr {[dict get $track_y VDD] + $track_pitch}]
dict set track_y VBIAS [expr {$shield_low + $track_pitch}]
set shield_high [expr {$shield_low + 2 * $track_pitch}]

# Check that lanes of different nets keep apart
set lanes_drawn {}
foreach entry $lanes {
    lassign $entry name lane_x lane_y
    if {$name eq "VSS" && $lane_x > $reference_left} {
        set end $shield_low
    } else {
        set end [dict get $track_y $name]
    }
    lappend lanes_drawn [list $name $lane_x [expr {min($lane_y, $end)}] [expr {max($lane_y, $end)}] $end]
}
foreach first $lanes_drawn {
    foreach second $lanes_drawn {
        lassign $first name x1 low1 high1
        lassign $second other x2 low2 high2
        if {$name ne $other && abs($x1 - $x2) < $lane_pitch_min && $low1 < $high2 && $low2 < $high1} {
            puts stderr "bias: lanes of $name and $other meet at x = $x1 um"
            exit 1
        }
    }
}

# Draw the lanes and tracks
set spans {}
foreach entry $lanes_drawn {
    lassign $entry name lane_x low high end
    rect metal2 [expr {$lane_x - $geo(metal2_width) / 2.0}] $low [expr {$lane_x + $geo(metal2_width) / 2.0}] $high
    stack $lane_x $end 2 3
    set key [expr {$end == $shield_low ? "shield" : $name}]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] left right
        dict set spans $key [list [expr {min($left, $lane_x)}] [expr {max($right, $lane_x)}]]
    } else {
        dict set spans $key [list $lane_x $lane_x]
    }
}
set half [expr {$track_width / 2.0}]
foreach name $track_nets {
    lassign [dict get $spans $name] left right
    set y [dict get $track_y $name]
    rect metal3 [expr {$left - $half}] [expr {$y - $half}] [expr {$right + $half}] [expr {$y + $half}]
}

# Run VBIAS to the right edge between its shields
set vbias_left [lindex [dict get $spans VBIAS] 0]
set shield_left [expr {$vbias_left - $track_pitch}]
set y [dict get $track_y VBIAS]
rect metal3 [expr {$vbias_left - $half}] [expr {$y - $half}] $outer_right [expr {$y + $half}]
foreach y [list $shield_low $shield_high] {
    rect metal3 $shield_left [expr {$y - $half}] $outer_right [expr {$y + $half}]
}
rect metal3 $shield_left [expr {$shield_low - $half}] [expr {$shield_left + 2 * $half}] [expr {$shield_high + $half}]

# Label the ports in the schematic's order
set y [dict get $track_y VBIAS]
set port_boxes [dict create \
    VDD [list metal1 $well_left $well_bottom $well_right [expr {$well_bottom + $ring_width}]] \
    VSS [list metal1 $outer_left $outer_bottom $outer_right [expr {$outer_bottom + $ring_width}]] \
    VBIAS [list metal3 [expr {$outer_right - 1.0}] [expr {$y - $half}] $outer_right [expr {$y + $half}]]]
set index 0
foreach name $ports {
    pin $name {*}[dict get $port_boxes $name] [incr index]
}

# Write the GDS
select top cell
set bbox [box values]
puts "bias: [format {%.2f x %.2f um} [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]"
gds write $gds_out
puts "bias: wrote $gds_out"
quit -noprompt
