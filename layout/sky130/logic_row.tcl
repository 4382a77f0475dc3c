# SKY130 digital row cell layout

# Place a device by the lower left corner of its diffusion, with its gate pad towards the channel
proc fet {name polarity x y w l} {
    global generator
    set device [expr {$polarity eq "nmos" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set top [expr {$polarity eq "nmos" ? 1 : 0}]
    set params [dict merge [sky130::${device}_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {1 - $top}] full_metal 1]]
    lassign $generator(${polarity}_origin) offset_x offset_y
    set corner_x [expr {$x + $offset_x}]
    set corner_y [expr {$y + $offset_y}]
    box [um $corner_x] [um $corner_y] [um $corner_x] [um $corner_y]
    magic::gencell sky130::$device $name {*}$params
    check_size $name $polarity $w $l
}

# Draw a tap under li1 and a contact strip along its middle
proc tap {kind x1 y1 x2 y2} {
    rect $kind $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    set yc [expr {($y1 + $y2) / 2.0}]
    rect ${kind}c [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
    rect viali [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
}

# Source the shared row script last, because it calls fet and tap
source [file join [file dirname [info script]] .. logic_row.tcl]
