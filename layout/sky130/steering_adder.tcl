# SKY130 steering adder layout

proc nfet {name x y w l gate_top} {
    set params [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 topc $gate_top botc [expr {1 - $gate_top}] full_metal 1]]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name {*}$params
    check_size $name $w $l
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

# Source the shared adder last, because it calls nfet and tap_strip
source [file join [file dirname [info script]] .. steering_adder.tcl]
