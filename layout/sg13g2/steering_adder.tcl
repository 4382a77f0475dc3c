# SG13G2 steering adder layout

# Keep the generator on metal1 and without port labels, so routing and labels stay in the adder
proc nfet {name x y w l gate_top} {
    set params [dict merge [sg13g2::sg13_lv_nmos_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 topc $gate_top botc [expr {1 - $gate_top}] full_metal 1 \
             viasrc 0 viadrn 0 viagate 0 doports 0]]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::sg13_lv_nmos $name {*}$params
    check_size $name $w $l
}

# Draw a p+ tap under metal1
proc tap_strip {x1 y1 x2 y2} {
    rect ptap $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set yc [expr {($y1 + $y2) / 2.0}]
    set xc [expr {($x1 + $x2) / 2.0}]
    if {$x2 - $x1 >= $y2 - $y1} {
        rect ptapc [expr {$x1 + 0.2}] [expr {$yc - 0.08}] [expr {$x2 - 0.2}] [expr {$yc + 0.08}]
    } else {
        rect ptapc [expr {$xc - 0.08}] [expr {$y1 + 0.2}] [expr {$xc + 0.08}] [expr {$y2 - 0.2}]
    }
}

# Source the shared adder last, because it calls nfet and tap_strip
source [file join [file dirname [info script]] .. steering_adder.tcl]
