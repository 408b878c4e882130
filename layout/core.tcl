load core -silent
units internal
snap internal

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

# floorplan
set xch1 11.6
set yn 40.0
set yp [expr {$yn+8.0}]
set xgn 24.2
set xgp 24.9
set xp 26.5
set yp0 21.0
set xcommon [expr {$xp+29.52}]
set xfoldp [expr {$xcommon+1.0}]
set xfoldn [expr {$xcommon+1.7}]
set xt 59.5
set xch2 63.5
set ych2 40.0
set xbias -1.5

# folding sinks: two abutted rows sharing the middle ring side
# columns: p fold_p, n fold_n, b bias_sink diode drain, s vss
set nets(fold_p) {}
set nets(fold_n) {}
set sinkrows {
    s2 0.0  0 {n s p s n s p s n s p s n s p} {3.46 5.96}
    s1 8.96 1 {p s n s p s b s n s p s n s p} {14.46 11.96}
}
set sinkgates {}
foreach {name y top pattern foldys} $sinkrows {
    set r [row nfet $name 0 $y 7.7 4 14 $top viagl 100 viagr 100]
    set fingers [dict get $r fingers]
    set mid [expr {$top ? [dict get $r ring0] : [dict get $r ring1]}]
    set edge [expr {$top ? [dict get $r bottom] : [dict get $r top]}]
    lassign $foldys yfn yfp
    foreach x [dict get $r columns] net $pattern {
        switch $net {
            s { li $x $mid $edge }
            p { via1 $x $yfp }
            n { via1 $x $yfn }
            b {
                rect m1 [expr {$x-0.165}] [dict get $r top] [expr {$x+0.165}] [expr {[dict get $r pad]+0.115}]
            }
        }
    }
    strap $yfp [lindex [dict get $r columns] 0] [lindex [dict get $r columns] end]
    strap $yfn [lindex [dict get $r columns] 0] [lindex [dict get $r columns] end]
    via2 $xfoldp $yfp
    via2 $xfoldn $yfn

    set pad [dict get $r pad]
    rect m1 [expr {[lindex $fingers 0]-1.98}] [expr {$pad-0.115}] [expr {[lindex $fingers end]+1.98}] [expr {$pad+0.115}]
    set dir [expr {$top ? 1 : -1}]
    foreach x $fingers { set ygate [padvia $x $pad $dir] }
    strap $ygate $xbias [lindex $fingers end]
    via2 $xbias $ygate
    lappend sinkgates $ygate
}
trunk $xbias {*}$sinkgates
set xsinkend [dict get $r width]
foreach y {8.96 16.0} {
    stack 0 $y
    stack $xsinkend $y
}

# input pair: two abutted rows, sides a (fold_p, gate_p) and b (fold_n, gate_n)
# each row is ABBA on its drain columns and the upper row is the lower one swapped
set pairrows {
    r2 0      0 {b a a b b a a b b a} {-34 -17} {gate_n gate_p}
    r1 51.305 1 {a b b a a b b a a b} {17 34}   {gate_p gate_n}
}
set gates(gate_p) {}
set gates(gate_n) {}
foreach {name y top pattern foldys gatenets} $pairrows {
    set r [row pfet $name $xp [expr {$yp0+$y}] 50 1 22 $top viagr 100]
    set columns [dict get $r columns]
    set fingers [dict get $r fingers]
    set mid [expr {$top ? [dict get $r ring0] : [dict get $r ring1]}]
    set outer [expr {$top ? [dict get $r ring1] : [dict get $r ring0]}]
    set edge [expr {$top ? [dict get $r bottom] : [dict get $r top]}]
    set ya [expr {$yp0+51.305+[lindex $foldys 0]}]
    set yb [expr {$yp0+51.305+[lindex $foldys 1]}]

    # sources and end dummies on common through the ring
    foreach k {0 1 21 22} { li [lindex $columns $k] $mid $edge }
    li [lindex $fingers 0] [dict get $r pad] $outer
    li [lindex $fingers end] [dict get $r pad] $outer

    set dir [expr {$top ? 1 : -1}]
    set inner [expr {[dict get $r pad]+0.065*$dir}]
    set far [expr {$outer+0.8*$dir}]
    lassign $gatenets innernet outernet
    foreach side $pattern k {1 2 3 4 5 6 7 8 9 10} {
        set drain [lindex $columns [expr {2*$k}]]
        li [lindex $columns [expr {2*$k+1}]] $mid $edge
        via1 $drain [expr {$side eq "a" ? $ya : $yb}]
        set net [expr {$side eq "a" ? "gate_p" : "gate_n"}]
        foreach x [lrange $fingers [expr {2*$k-1}] [expr {2*$k}]] {
            if {$net eq $innernet} {
                padvia $x [dict get $r pad] $dir
            } else {
                stub $x [dict get $r pad] [expr {$far+0.18*$dir}]
                via1 $x $far
            }
        }
    }
    strap $ya [lindex $columns 2] $xfoldp
    strap $yb [lindex $columns 2] $xfoldn
    via2 $xfoldp $ya
    via2 $xfoldn $yb
    strap $inner $xgn [lindex $fingers end-1]
    strap $far $xgn [lindex $fingers end-1]
    via2 [expr {$innernet eq "gate_p" ? $xgp : $xgn}] $inner
    via2 [expr {$outernet eq "gate_p" ? $xgp : $xgn}] $far
    lappend gates($innernet) $inner
    lappend gates($outernet) $far
}
set ytop [expr {$yp0+2*51.305}]
foreach y [list 30.0 [expr {$yp0+51.305}] 85.0 115.0] { stack $xcommon $y }
trunk $xcommon 30.0 115.0

# tail: diode finger on the left end, then eight fingers on common
set r [row pfet tail $xt [expr {$ytop-41.305}] 40 1 9 1 viagl 100 viagr 100]
set columns [dict get $r columns]
set fingers [dict get $r fingers]
set ytail [expr {[dict get $r ring0]+20.0}]
foreach k {1 3 5 7 9} { li [lindex $columns $k] [dict get $r ring0] [dict get $r bottom] }
foreach k {2 4 6 8} { via1 [lindex $columns $k] $ytail }
strap $ytail $xcommon [lindex $columns 8]
via2 $xcommon $ytail
set pad [dict get $r pad]
rect m1 [expr {[lindex $fingers 0]-0.48}] [expr {$pad-0.115}] [expr {[lindex $fingers end]+0.48}] [expr {$pad+0.115}]
set x0 [lindex $columns 0]
rect m1 [expr {$x0-0.115}] [dict get $r top] [expr {$x0+0.265}] [expr {$pad+0.115}]
label_at bias_tail m1 [lindex $fingers 4] $pad
set xtailend [expr {$xt+[dict get $r width]}]
foreach y {100.0 120.0} { stack $xtailend $y }
set yvdd [expr {$ytop+2.0}]
trunk $xtailend 100.0 $yvdd
via2 $xtailend $yvdd

# ch2: fold_p|casc_p f1, casc_p|fold_n f2 on the left, mirrored with p and n swapped on the right
set ych2straps [dict create fold_p [expr {$ych2-3}] fold_n [expr {$ych2-1}] casc_p [expr {$ych2+1}] casc_n [expr {$ych2+3}]]
set ch2 {
    nf1p -2.4 f1 fold_p casc_p
    nf2n -0.8 f2 casc_p fold_n
    nf2p  0.8 f2 fold_p casc_n
    nf1n  2.4 f1 casc_n fold_n
}
foreach {name dx clock left right} $ch2 {
    lassign [device nfet $name [expr {$xch2+$dx}] $ych2 10] xl xr ytop_pad ybottom_pad
    via1 $xl [dict get $ych2straps $left]
    via1 $xr [dict get $ych2straps $right]
    if {$clock eq "f1"} {
        set yf1 [padvia [expr {$xch2+$dx}] $ytop_pad 1]
    } else {
        set yf2 [padvia [expr {$xch2+$dx}] $ybottom_pad -1]
    }
}
dict for {net y} $ych2straps {
    if {[string match fold* $net]} {
        strap $y [expr {$net eq "fold_p" ? $xfoldp : $xfoldn}] [expr {$xch2+2.62}]
        via2 [expr {$net eq "fold_p" ? $xfoldp : $xfoldn}] $y
    } else {
        strap $y [expr {$xch2-2.62}] [expr {$xch2+2.62}]
        label_at $net m2 [expr {$xch2+2.6}] $y
    }
}
strap $yf1 [expr {$xch2-2.6}] [expr {$xch2+2.6}]
strap $yf2 [expr {$xch2-2.6}] [expr {$xch2+2.6}]
label_at f1 m2 [expr {$xch2+2.6}] $yf1
label_at f2 m2 [expr {$xch2+2.6}] $yf2
trunk $xfoldp 5.96 [expr {$yp0+51.305+17}]
trunk $xfoldn 3.46 [expr {$yp0+51.305+34}]
label_at fold_p m3 $xfoldp 20.0
label_at fold_n m3 $xfoldn 20.0
set ytapch2 [expr {$ych2-7.0}]
tap ps [expr {$xch2-3.0}] [expr {$xch2+3.0}] $ytapch2
stack $xsinkend $ytapch2
trunk $xsinkend 8.96 $ytapch2
label_at vss m3 $xsinkend 25.0

# ch1: half p on the left, half n mirrored on the right with inp, inn and gate_p, gate_n swapped
# slot: name, nmos gate, pmos gate, width, outer column net (in1, in2, ref or g)
set slots {
    0 c1b c1  1 g
    1 c1  c1b 2 in1
    2 c2  c2b 2 in2
    3 c2b c2  1 g
    4 calon calonb 2 ref
}
set clockys [dict create calon 2.2 c1 2.9 c2 3.6 c1b 4.3 c2b 5.0 calonb 5.7]
set rowys [dict create in1 0.75 in2 -0.75 ref 0.25 g -0.25]
foreach {side sign in1 in2 g} {p -1 inp inn gate_p n 1 inn inp gate_n} {
    foreach {slot nclock pclock w outer} $slots {
        foreach type {nfet pfet} clock [list $nclock $pclock] yrow [list $yn $yp] shift {0 0.8} {
            set u [expr {1.3+1.6*$slot+$shift}]
            lassign [device $type ch1$type$side$slot [expr {$xch1+$sign*$u}] $yrow $w] xl xr ytop_pad ybottom_pad
            set xouter [expr {$sign < 0 ? $xl : $xr}]
            set xinner [expr {$sign < 0 ? $xr : $xl}]
            via1 $xinner [expr {$yrow+[dict get $rowys g]}]
            via1 $xouter [expr {$yrow+[dict get $rowys $outer]}]
            set xg [expr {$xch1+$sign*$u}]
            set ystrap [expr {$yn+[dict get $clockys $clock]}]
            if {$type eq "nfet"} {
                stub $xg $ytop_pad [expr {$ystrap+0.18}]
            } else {
                stub $xg $ybottom_pad [expr {$ystrap-0.18}]
            }
            via1 $xg $ystrap
        }
    }
    foreach yrow [list $yn $yp] {
        strap [expr {$yrow+0.75}] [expr {$xch1+$sign*0.9}] [expr {$xch1+$sign*10.0}]
        strap [expr {$yrow-0.75}] [expr {$xch1+$sign*0.9}] [expr {$xch1+$sign*10.8}]
        strap [expr {$yrow-0.25}] [expr {$xch1+$sign*0.5}] [expr {$xch1+$sign*9.0}]
        via2 [expr {$xch1+$sign*10.0}] [expr {$yrow+0.75}]
        via2 [expr {$xch1+$sign*10.8}] [expr {$yrow-0.75}]
        via2 [expr {$xch1+$sign*0.7}] [expr {$yrow-0.25}]
    }
    trunk [expr {$xch1+$sign*10.0}] [expr {$yn-4.7}] [expr {$yp+0.75}]
    trunk [expr {$xch1+$sign*10.8}] [expr {$yn-4.7}] [expr {$yp-0.75}]
    set ybus [expr {$g eq "gate_p" ? $yp+3.5 : $yp+4.2}]
    trunk [expr {$xch1+$sign*0.7}] [expr {$yn-0.25}] $ybus
    via2 [expr {$xch1+$sign*0.7}] $ybus
    set xg [expr {$g eq "gate_p" ? $xgp : $xgn}]
    strap $ybus [expr {$xch1+$sign*0.7}] $xg
    via2 $xg $ybus
    lappend gates($g) $ybus
}
foreach {net y} [list inp [expr {$yn-4.0}] inn [expr {$yn-4.7}]] {
    strap $y [expr {$xch1-10.8}] [expr {$xch1+10.8}]
    label_at $net m2 $xch1 $y
}
via2 [expr {$xch1-10.0}] [expr {$yn-4.0}]
via2 [expr {$xch1+10.8}] [expr {$yn-4.0}]
via2 [expr {$xch1-10.8}] [expr {$yn-4.7}]
via2 [expr {$xch1+10.0}] [expr {$yn-4.7}]
foreach yrow [list $yn $yp] {
    strap [expr {$yrow+0.25}] [expr {$xch1-9.8}] [expr {$xch1+9.8}]
    via2 $xch1 [expr {$yrow+0.25}]
}
trunk $xch1 [expr {$yn+0.25}] [expr {$yp+0.25}]
label_at ref m3 $xch1 [expr {$yn+3.0}]
dict for {net y} $clockys {
    strap [expr {$yn+$y}] [expr {$xch1-10.2}] [expr {$xch1+10.2}]
    label_at $net m2 [expr {$xch1-10.2}] [expr {$yn+$y}]
}
foreach net {gate_p gate_n} x [list $xgp $xgn] {
    set ys [lsort -real $gates($net)]
    trunk $x [lindex $ys 0] [lindex $ys end]
}

# ch1 wells and taps
set ynwell0 [expr {$yp-1.5}]
set ytapn [expr {$yp+2.3}]
rect nwell [expr {$xch1-12.2}] $ynwell0 [expr {$xch1+12.2}] [expr {$ytapn+0.6}]
tap ns [expr {$xch1-11.9}] [expr {$xch1+11.9}] $ytapn
tap ps [expr {$xch1-11.9}] [expr {$xch1+11.9}] [expr {$yn-2.5}]
stack 0 [expr {$yn-2.5}]
trunk 0 8.96 [expr {$yn-2.5}]
stack [expr {$xch1+11.6}] $ytapn
trunk [expr {$xch1+11.6}] $ytapn $yvdd
via2 [expr {$xch1+11.6}] $yvdd
strap $yvdd [expr {$xch1+11.6}] $xtailend
label_at vdd m2 [expr {$xch1+13.6}] $yvdd
label_at bias_sink m3 $xbias 9.0

select top cell
gds write core.gds
quit -noprompt
