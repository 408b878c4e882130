load trim_dac -silent
units internal
snap internal
source [file join [file dirname [info script]] procs.tcl]

proc label_at {name layer x y {port 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$port} { port make }
}

# one kit device whose origin (the gencell's own centre) lands at x y;
# ox oy: origin from the lower left of the gencell's bounding box
proc place {type name x y ox oy args} {
    set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set p guard 0
    foreach {key value} $args { dict set p $key $value }
    box values [um [expr {$x-$ox}]] [um [expr {$y-$oy}]] [um [expr {$x-$ox}]] [um [expr {$y-$oy}]]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$p
}

# unit finger w 2.5 l 8, gate contact below: diffusion from y-1.07 to y+1.43,
# source and drain columns at x-4.145 and x+4.145, gate contact at y-1.39
proc unit {name x y} {
    place pfet $name $x $y 4.47 1.57 w 2.5 l 8 nf 1 topc 0 botc 1
}

# array: 9 rows of 25 fingers, the outer ring dummies; row a has its tap at a*pitch,
# its gate contacts at +0.75, its diffusion from +1.07 to +3.57, its tracks from +4.1
set pitchx 9.0
set pitchy 7.0
set x0 6.0
proc xo {j} { return [expr {$::x0+$j*$::pitchx}] }
proc yb {a} { return [expr {$a*$::pitchy}] }
proc track {a k} { return [expr {[yb $a]+4.1+0.6*$k}] }

# group of each active finger (row r 0..6, column c 0..22): each row is mirrored about column 11
# and row r equals row 6-r, so every group's centroid is the array's centre; the half step is
# xphs left and xph right of bit 0 in the middle row
set halves {
    {g6 g6 g6 g6 g6 g6 g6 g6 g6 g6 g6}
    {g6 g5 g6 g5 g6 g5 g6 g5 g6 g5 g5}
    {g5 ref ref ref ref g5 ref ref ref ref g4}
    {g4 g3 g4 g3 g4 g3 g4 g3 g4 g4 hs}
}
set centres {g2 g2 g1 g0}
proc group {r c} {
    set rr [expr {$r > 3 ? 6-$r : $r}]
    if {$c == 11} { return [lindex $::centres $rr] }
    if {$rr == 3 && $c == 10} { return xphs }
    if {$rr == 3 && $c == 12} { return xph }
    set cc [expr {$c > 11 ? 22-$c : $c}]
    return [lindex [lindex $::halves $rr] $cc]
}

# track levels of each active row
set levels {
    {g6 g2}
    {g6 g5 g2}
    {g5 g4 g1}
    {g4 g3 g0 hs mid}
    {g5 g4 g1}
    {g6 g5 g2}
    {g6 g2}
}

# trunks of the group nets right of the array, and the switch band of each group
set xarray_end [expr {[xo 24]+4.47}]
set xtrunk0 [expr {$xarray_end+2.5}]
set nets {g0 g1 g2 g3 g4 g5 g6 hs}
set band {g0 0 g1 1 g2 2 g3 3 g4 4 g5 5 g6 6 hs 7}
foreach net $nets k {0 1 2 3 4 5 6 7} { set xtrunk($net) [expr {$xtrunk0+$k}] }
set xfoldp [expr {$xtrunk0+11.0}]
set xs [expr {$xfoldp+1.6}]
set xfoldn [expr {$xs+1.6}]
set xip [expr {$xfoldn+3.3}]
set xnwell_end [expr {$xip+1.5}]
set xv [expr {$xnwell_end+1.0}]
set xin [expr {$xv+1.3}]
set xleft 0.4
set xvdd 1.0
set ytop [yb 9]

# well, taps with metal 1 on vdd at every row boundary, vdd spine on the left
rect nwell $xleft -0.6 $xnwell_end [expr {$ytop+0.6}]
for {set a 0} {$a <= 9} {incr a} { tap ns [expr {$xleft+0.2}] [expr {$xnwell_end-1.0}] [yb $a] }
rect m1 [expr {$xvdd-0.15}] -0.115 [expr {$xvdd+0.15}] [expr {$ytop+0.115}]

foreach net $nets { set ys($net) {} }
set xbd [xo 12]
for {set a 0} {$a <= 8} {incr a} {
    set y0 [yb $a]
    set yo [expr {$y0+2.14}]
    set r [expr {$a-1}]
    set active [expr {$a >= 1 && $a <= 7}]
    if {$active} { set lv [lindex $levels $r] }
    array unset span
    for {set j 0} {$j <= 24} {incr j} {
        set x [xo $j]
        unit u${a}_$j $x $yo
        set xsrc [expr {$x-4.145}]
        set xdrn [expr {$x+4.145}]
        if {!$active || $j == 0 || $j == 24} {
            # dummy: gate, source and drain on vdd
            rect li [expr {$x-0.3}] $y0 [expr {$x+0.3}] [expr {$y0+0.75}]
            li $xsrc [expr {$y0+3.3}] [expr {$y0+7.0}]
            li $xdrn [expr {$y0+3.3}] [expr {$y0+7.0}]
            continue
        }
        set g [group $r [expr {$j-1}]]
        switch $g {
            ref {
                li $xsrc [expr {$y0+3.3}] [expr {$y0+7.0}]
                stub $xdrn [expr {$y0+0.75}] [expr {$y0+1.3}]
            }
            xphs {
                li $xsrc [expr {$y0+3.3}] [expr {$y0+7.0}]
                set y [track $a [lsearch $lv mid]]
                stub $xdrn [expr {$y0+3.3}] $y
                via1 $xdrn $y
                lappend span(mid) $xdrn
            }
            xph {
                set y [track $a [lsearch $lv mid]]
                stub $xsrc [expr {$y0+3.3}] $y
                via1 $xsrc $y
                lappend span(mid) $xsrc
                set y [track $a [lsearch $lv hs]]
                stub $xdrn [expr {$y0+3.3}] $y
                via1 $xdrn $y
                lappend span(hs) $xdrn
            }
            default {
                li $xsrc [expr {$y0+3.3}] [expr {$y0+7.0}]
                set y [track $a [lsearch $lv $g]]
                stub $xdrn [expr {$y0+3.3}] $y
                via1 $xdrn $y
                lappend span($g) $xdrn
            }
        }
    }
    if {$active} {
        # gate line of the row, joined to the bias_dac spine over the array's middle
        set ygate [expr {$y0+0.75}]
        rect m1 [expr {[xo 1]-3.98}] [expr {$ygate-0.115}] [expr {[xo 23]+3.98}] [expr {$ygate+0.115}]
        via1 $xbd $ygate
        via2 $xbd $ygate
        foreach net [array names span] {
            set y [track $a [lsearch $lv $net]]
            set xs_ [lsort -real $span($net)]
            if {$net eq "mid"} {
                strap $y [lindex $xs_ 0] [lindex $xs_ end]
                label_at halfstep_mid m2 [lindex $xs_ 0] $y
            } else {
                strap $y [lindex $xs_ 0] $xtrunk($net)
                via2 $xtrunk($net) $y
                lappend ys($net) $y
            }
        }
    }
}
trunk $xbd [expr {[yb 1]+0.75}] [expr {[yb 7]+0.75}]
label_at bias_dac m3 $xbd [expr {[yb 4]+0.75}] 1

# steering pairs beside the array, one a band: fold_p | group | fold_n columns, gates on top
# (fold_p side on the left finger); the fold trunks sit mirrored about the pairs' middle column
# and every strap of the pairs crosses both
set bits {g0 0 g1 1 g2 2 g3 3 g4 4 g5 5 g6 6}
foreach {net a} $band {
    set y0 [yb $a]
    set ysw [expr {$y0+2.5}]
    place pfet s$net $xs $ysw 1.115 1.49 w 2 l 0.5 nf 2 topc 1 botc 0
    set yfp [expr {$y0+1.7}]
    set ygr [expr {$y0+2.3}]
    set yfn [expr {$y0+2.9}]
    via1 [expr {$xs-0.79}] $yfp
    via1 $xs $ygr
    via1 [expr {$xs+0.79}] $yfn
    strap $yfp [expr {$xs-0.79}] $xfoldp
    via2 $xfoldp $yfp
    strap $yfn [expr {$xs+0.79}] $xfoldn
    via2 $xfoldn $yfn
    strap $ygr $xtrunk($net) [expr {$xfoldn+0.6}]
    via2 $xtrunk($net) $ygr
    lappend ys($net) $ygr
    lappend yfold(p) $yfp
    lappend yfold(n) $yfn

    # gates: left finger on the lower strap, right finger on the upper strap
    set ypad [expr {$y0+3.64}]
    set ylow [padvia [expr {$xs-0.395}] $ypad 1]
    set yhigh [expr {$y0+4.605}]
    stub [expr {$xs+0.395}] $ypad [expr {$yhigh+0.18}]
    via1 [expr {$xs+0.395}] $yhigh
    strap $ylow [expr {$xfoldp-0.6}] [expr {$xin+0.22}]
    strap $yhigh [expr {$xfoldp-0.6}] [expr {$xin+0.8}]

    if {$net eq "hs"} {
        label_at calon m2 [expr {$xin+0.22}] $ylow 1
        label_at calonb m2 [expr {$xin+0.8}] $yhigh 1
        continue
    }
    set bit [dict get $bits $net]
    label_at trim${bit}_b m2 [expr {$xin+0.22}] $ylow
    label_at trim$bit m2 [expr {$xin+0.8}] $yhigh 1

    # bit inverter: pfet in the well, nfet beside the vss spine; drains on the lower strap
    set yi [expr {$y0+3.9}]
    place pfet pi$bit $xip $yi 0.545 0.99 w 1 l 0.15 nf 1 topc 1 botc 0
    via1 [expr {$xip+0.22}] $ylow
    padvia $xip [expr {$yi+0.64}] 1
    stub [expr {$xip-0.22}] $y0 [expr {$yi-0.6}]
    set yn [expr {$y0+3.86}]
    place nfet ni$bit $xin $yn 0.365 0.535 w 0.5 l 0.15 nf 1 topc 1 botc 0
    via1 [expr {$xin+0.22}] $ylow
    stub $xin [expr {$yn+0.255}] [expr {$yhigh+0.18}]
    via1 $xin $yhigh
    rect m1 $xv [expr {$yn-0.26}] [expr {$xin-0.22}] [expr {$yn-0.04}]
}
foreach net $nets {
    set y [lsort -real $ys($net)]
    trunk $xtrunk($net) [lindex $y 0] [lindex $y end]
    set name [expr {$net eq "hs" ? "halfstep" : "group[string index $net 1]"}]
    label_at $name m3 $xtrunk($net) [lindex $y 0]
}
foreach side {p n} x [list $xfoldp $xfoldn] {
    set y [lsort -real $yfold($side)]
    trunk $x [lindex $y 0] [lindex $y end]
    label_at fold_$side m3 $x [expr {([lindex $y 0]+[lindex $y end])/2}] 1
}

# vss: p tap spine beside the inverters' nfets
set y1 -0.3
set y2 [expr {$ytop+0.3}]
rect psd [expr {$xv-0.205}] $y1 [expr {$xv+0.205}] $y2
rect psc [expr {$xv-0.085}] [expr {$y1+0.12}] [expr {$xv+0.085}] [expr {$y2-0.12}]
rect li [expr {$xv-0.085}] [expr {$y1+0.04}] [expr {$xv+0.085}] [expr {$y2-0.04}]
rect mcon [expr {$xv-0.085}] [expr {$y1+0.2}] [expr {$xv+0.085}] [expr {$y2-0.2}]
rect m1 [expr {$xv-0.15}] [expr {$y1+0.14}] [expr {$xv+0.15}] [expr {$y2-0.14}]
label_at vss m1 $xv [expr {$ytop/2}] 1
label_at vdd m1 $xvdd [expr {$ytop/2}] 1

select top cell
gds write trim_dac.gds
lef write trim_dac.lef
quit -noprompt
