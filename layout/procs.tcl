proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    rect m2 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect m2 [expr {$x-0.19}] [expr {$y-0.14}] [expr {$x+0.19}] [expr {$y+0.14}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc strap {y x1 x2} {
    rect m2 [expr {min($x1,$x2)-0.2}] [expr {$y-0.15}] [expr {max($x1,$x2)+0.2}] [expr {$y+0.15}]
}

proc trunk {x y1 y2} {
    rect m3 [expr {$x-0.2}] [expr {min($y1,$y2)-0.2}] [expr {$x+0.2}] [expr {max($y1,$y2)+0.2}]
}

proc stub {x y1 y2} {
    rect m1 [expr {$x-0.13}] [expr {min($y1,$y2)}] [expr {$x+0.13}] [expr {max($y1,$y2)}]
}

proc li {x y1 y2} {
    rect li [expr {$x-0.085}] [expr {min($y1,$y2)}] [expr {$x+0.085}] [expr {max($y1,$y2)}]
}

# via on a gate contact, moved off the diffusion side by 65 nm
proc padvia {x ypad dir} {
    set y [expr {$ypad+0.065*$dir}]
    via1 $x $y
    stub $x [expr {$ypad-0.115*$dir}] [expr {$ypad+0.245*$dir}]
    return $y
}

proc tap {kind x1 x2 y} {
    rect ${kind}d $x1 [expr {$y-0.205}] $x2 [expr {$y+0.205}]
    rect ${kind}c [expr {$x1+0.12}] [expr {$y-0.085}] [expr {$x2-0.12}] [expr {$y+0.085}]
    rect li [expr {$x1+0.04}] [expr {$y-0.085}] [expr {$x2-0.04}] [expr {$y+0.085}]
    rect mcon [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
    rect m1 [expr {$x1+0.14}] [expr {$y-0.115}] [expr {$x2-0.14}] [expr {$y+0.115}]
}

proc label_at {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# guarded row of fingers with its ring on the boundary at x y
proc row {type name x y w l nf top args} {
    set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p topc $top
    dict set p botc [expr {1-$top}]
    foreach {key value} $args { dict set p $key $value }
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$p

    set gate [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set pad [expr {$gate+0.165}]
    set bottom [expr {$y+0.345+($top ? 0.13 : $pad)}]
    set height [expr {$w+0.13+$pad+0.69}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} { lappend columns [expr {$x+0.57+$k*($l+0.29)}] }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} { lappend fingers [expr {$x+0.57+($l+0.29)*($k+0.5)}] }
    set padline [expr {$top ? $bottom+$w+$gate : $bottom-$gate}]
    return [dict create columns $columns fingers $fingers bottom $bottom top [expr {$bottom+$w}] \
        pad $padline ring0 $y ring1 [expr {$y+$height}] width [expr {($nf-1)*($l+0.29)+$l+1.43}]]
}

# single unguarded finger centred at x y, gate contacts on both ends
proc device {type name x y w} {
    set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set p w $w
    dict set p l 0.15
    dict set p guard 0
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$p
    select cell $name
    set b [box values]
    set dx [expr {([lindex $b 2]-[lindex $b 0])*0.0025}]
    set dy [expr {([lindex $b 3]-[lindex $b 1])*0.0025}]
    move to [um [expr {$x-$dx}]] [um [expr {$y-$dy}]]
    select clear
    set gate [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set top [expr {$y+$w/2.0+$gate}]
    set bottom [expr {$y-$w/2.0-$gate}]

    # an idle gate contact alone is under the metal 1 minimum area
    rect m1 [expr {$x-0.145}] [expr {$top-0.115}] [expr {$x+0.145}] [expr {$top+0.2}]
    rect m1 [expr {$x-0.145}] [expr {$bottom-0.2}] [expr {$x+0.145}] [expr {$bottom+0.115}]
    return [list [expr {$x-0.22}] [expr {$x+0.22}] $top $bottom]
}

# res_high_po bodies side by side in one guard ring, lower left ring corner at x y
proc resistor {name x y w l nx} {
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p w $w
    dict set p wmax $w
    dict set p l $l
    dict set p nx $nx
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$p
    set bodies {}
    for {set k 0} {$k < $nx} {incr k} { lappend bodies [expr {$x+0.565+$w/2.0+$k*($w+0.48)}] }
    return [dict create bodies $bodies bottom [expr {$y+1.65}] top [expr {$y+$l+3.64}]]
}
