load core -silent
units internal
snap internal
source [file join [file dirname [info script]] procs.tcl]

# floorplan
set xch1 11.6
set yn 40.0
set yp [expr {$yn+8.0}]
set xgn 24.2
set xgp 24.9
set xp 26.5
set yp0 21.0
set xcommon [expr {$xp+29.52}]
set ych2 40.0

# folding sinks and their cascodes
set sinkwidth 7.55
set diodewidth 7.7
set sinkcascodewidth 7.7
set sinkcascodelength 0.5
set sinkheight [expr {$sinkwidth+1.26}]
set cascodeheight [expr {$sinkcascodewidth+1.26}]

# strap levels of the lower rows, mirrored in the upper rows about their middle ring
set lower {sink_n 3.46 sink_p 5.96 fold_n 1.96 fold_p 7.46}
set upper {}
foreach {net y} $lower {
    set middle [expr {[string match sink* $net] ? $sinkheight : $cascodeheight}]
    dict set upper $net [expr {2*$middle-$y}]
}
dict set upper sink_ref [expr {([dict get $upper sink_p]+[dict get $upper sink_n])/2}]
dict set upper sink_gate [expr {([dict get $upper sink_n]+[dict get $upper fold_n])/2}]

# sinks: two rows of three units sharing the middle ring side, the diode is the upper middle unit
# the diode's fingers are wider than the sinks', so its ring is taller and leaves the shared ring
# sides to its neighbours' contacts
# columns: p sink_p, n sink_n, r sink_ref, s vss
array set sinknets {p sink_p n sink_n r sink_ref}
set sinkrows [list \
    s2 0.0 0 {{n s p s n s} {s p s} {s n s p s n s p}} \
    s1 $sinkheight 1 {{p s n s p s} {s r s} {s n s p s n s p}}]
set sinkstraps {}
foreach {name y top units} $sinkrows {
    set levels [expr {$top ? $upper : $lower}]
    set dir [expr {$top ? 1 : -1}]
    set x 0.0
    foreach pattern $units index {0 1 2} ring {{viagl 100} {} {viagr 100}} {
        set w $sinkwidth
        if {"r" in $pattern} {
            set w $diodewidth
            set ring {glc 0 grc 0}
        }
        set r [row nfet $name$index $x $y $w 4 [expr {[llength $pattern]-1}] $top {*}$ring]
        set mid [expr {$top ? [dict get $r ring0] : [dict get $r ring1]}]
        set edge [expr {$top ? [dict get $r bottom] : [dict get $r top]}]
        foreach column [dict get $r columns] net $pattern {
            if {$net eq "s"} {
                li $column $mid $edge
            } else {
                via1 $column [dict get $levels $sinknets($net)]
                lappend span($top,$sinknets($net)) $column
            }
        }

        set fingers [dict get $r fingers]
        set pad [dict get $r pad]
        rect m1 [expr {[lindex $fingers 0]-1.98}] [expr {$pad-0.115}] [expr {[lindex $fingers end]+1.98}] [expr {$pad+0.115}]

        # vias on the first unit's gate level, because the diode's pads sit higher
        foreach finger $fingers {
            if {$index == 0} {
                set ygate [padvia $finger $pad $dir]
            } else {
                stub $finger $pad $ygate
                via1 $finger $ygate
            }
        }
        if {$index == 0} { lappend sinkstraps $ygate [lindex $fingers 0] }
        set x [expr {$x+[dict get $r width]}]
    }
}

# columns right of the sinks
set xsinkend $x
set xsinkgate [expr {$xsinkend-0.8}]
set xcascode [expr {$xsinkend+0.8}]
set xfoldp [expr {$xcascode+0.8}]
set xfoldn [expr {$xcascode+1.5}]
set xt [expr {$xcascode+3.28}]
set xch2 [expr {$xt+4.0}]
set sinkgates {}
foreach {y x} $sinkstraps {
    strap $y $x $xsinkgate
    via2 $xsinkgate $y
    lappend sinkgates $y
}
foreach y [list $sinkheight 16.0] { stack 0 $y }

# sink cascodes: units of one or two fingers in the order of the sink fingers
# columns: p sink_p, n sink_n, r sink_ref, P fold_p, N fold_n, R sink_gate
array set cascodenets {p sink_p n sink_n r sink_ref P fold_p N fold_n R sink_gate}
set cascoderows [list \
    k2 0.0 0 {{n N} {p P p} {n N n} {p P p} {n N n} {p P p} {n N n} {P p}} \
    k1 $cascodeheight 1 {{p P} {n N n} {p P p} {r R r} {n N n} {p P p} {n N n} {P p}}]
set cascodegates {}
foreach {name y top units} $cascoderows {
    set levels [expr {$top ? $upper : $lower}]
    set dir [expr {$top ? 1 : -1}]
    set x $xcascode
    foreach pattern $units index {0 1 2 3 4 5 6 7} {
        set ring [expr {$index ? {} : {viagl 100}}]
        set r [row nfet $name$index $x $y $sinkcascodewidth $sinkcascodelength [expr {[llength $pattern]-1}] $top {*}$ring]
        foreach column [dict get $r columns] net $pattern {
            via1 $column [dict get $levels $cascodenets($net)]
            lappend span($top,$cascodenets($net)) $column
        }
        foreach finger [dict get $r fingers] { set ygate [padvia $finger [dict get $r pad] $dir] }
        if {$index == 0} { set xgate [lindex [dict get $r fingers] 0] }
        set x [expr {$x+[dict get $r width]}]
    }
    lappend cascodegates $ygate
}
set xcascodeend $x
set xbias [expr {$xcascodeend-0.8}]
foreach y $cascodegates {
    strap $y $xgate $xbias
    via2 $xbias $y
}

# straps between sinks and cascodes, fold straps to their trunks
foreach top {0 1} levels [list $lower $upper] {
    foreach net {fold_p fold_n} x [list $xfoldp $xfoldn] {
        via2 $x [dict get $levels $net]
        lappend span($top,$net) $x
        lappend folds($net) [dict get $levels $net]
    }
}
lappend span(1,sink_gate) $xsinkgate
via2 $xsinkgate [dict get $upper sink_gate]
lappend sinkgates [dict get $upper sink_gate]
foreach key [array names span] {
    lassign [split $key ,] top net
    set xs [lsort -real $span($key)]
    strap [dict get [expr {$top ? $upper : $lower}] $net] [lindex $xs 0] [lindex $xs end]
}

# sink nets of the two rows joined
foreach net {sink_n sink_p} dx {-1.5 -0.8} {
    set x [expr {$xsinkgate+$dx}]
    via2 $x [dict get $lower $net]
    via2 $x [dict get $upper $net]
    trunk $x [dict get $lower $net] [dict get $upper $net]
}

# rings on vss through the gap between sinks and cascodes
rect m1 [expr {$xsinkend-0.13}] [expr {$cascodeheight-1.0}] [expr {$xcascode+0.13}] [expr {$cascodeheight+1.0}]
stack $xcascode $cascodeheight

# sink bias resistor: two bodies in series from bias_sink to sink_gate, joined on top
set resistorwidth 1
set resistorlength 52.5
set xresistor [expr {$xcascodeend-2*$resistorwidth-1.61}]
set yresistor [expr {2*$cascodeheight+1.08}]
set r [resistor rsk $xresistor $yresistor $resistorwidth $resistorlength 2]
rect li [expr {$xresistor-0.085}] [expr {2*$cascodeheight}] [expr {$xresistor+0.085}] $yresistor
lassign [dict get $r bodies] xgatebody xbiasbody
set yhead [dict get $r top]
rect m1 [expr {$xgatebody-0.45}] [expr {$yhead-1.05}] [expr {$xbiasbody+0.45}] [expr {$yhead+1.05}]
set y [dict get $r bottom]
via1 $xgatebody $y
via1 $xbiasbody $y
strap $y $xsinkgate $xgatebody
via2 $xsinkgate $y
lappend sinkgates $y
strap $y $xbiasbody $xbias
via2 $xbias $y
trunk $xbias [lindex $cascodegates 0] $y
set sinkgates [lsort -real $sinkgates]
trunk $xsinkgate [lindex $sinkgates 0] [lindex $sinkgates end]
label_at bias_sink m3 $xbias 9.0

# input pair: two abutted rows, sides a (drain_p, gate_p) and b (drain_n, gate_n)
# each row is ABBA on its drain columns and the upper row is the lower one swapped
# beside each row one cascode unit a side in the pair's well, with fingers as wide as the pair's
# so that the rings abut
set paircascodefingers 2
set paircascodelength 0.5
set pairrows {
    r2 0      0 {b a a b b a a b b a} {-34 -17} {gate_n gate_p} {a b}
    r1 51.305 1 {a b b a a b b a a b} {17 34}   {gate_p gate_n} {b a}
}
set gates(gate_p) {}
set gates(gate_n) {}
set vssgates {}
set drains(a) {}
set drains(b) {}
foreach {name y top pattern drainys gatenets cascodes} $pairrows {
    set r [row pfet $name $xp [expr {$yp0+$y}] 50 1 22 $top viagr 100]
    set columns [dict get $r columns]
    set fingers [dict get $r fingers]
    set mid [expr {$top ? [dict get $r ring0] : [dict get $r ring1]}]
    set outer [expr {$top ? [dict get $r ring1] : [dict get $r ring0]}]
    set edge [expr {$top ? [dict get $r bottom] : [dict get $r top]}]
    set ya [expr {$yp0+51.305+[lindex $drainys 0]}]
    set yb [expr {$yp0+51.305+[lindex $drainys 1]}]
    lappend drains(a) $ya
    lappend drains(b) $yb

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
    strap $inner $xgn [lindex $fingers end-1]
    strap $far $xgn [lindex $fingers end-1]
    via2 [expr {$innernet eq "gate_p" ? $xgp : $xgn}] $inner
    via2 [expr {$outernet eq "gate_p" ? $xgp : $xgn}] $far
    lappend gates($innernet) $inner
    lappend gates($outernet) $far

    # cascodes, gates toward the middle ring
    set x $xcommon
    foreach side $cascodes {
        set c [row pfet $name$side $x [expr {$yp0+$y}] 50 $paircascodelength $paircascodefingers [expr {1-$top}]]
        set ydrain [expr {$side eq "a" ? $ya : $yb}]
        set yfold [expr {$ydrain-8.5*$dir}]
        set net [expr {$side eq "a" ? "fold_p" : "fold_n"}]
        set xfold [expr {$side eq "a" ? $xfoldp : $xfoldn}]
        set k 0
        foreach column [dict get $c columns] {
            via1 $column [expr {$k % 2 ? $yfold : $ydrain}]
            incr k
        }
        strap $ydrain [lindex $columns 2] $column
        strap $yfold [lindex [dict get $c columns] 1] $xfold
        via2 $xfold $yfold
        lappend folds($net) $yfold
        foreach finger [dict get $c fingers] { set yvss [padvia $finger [dict get $c pad] [expr {-$dir}]] }
        if {$x == $xcommon} { set xgate [lindex [dict get $c fingers] 0] }
        set x [expr {$x+[dict get $c width]}]
    }
    strap $yvss $xgate $xcascode
    via2 $xcascode $yvss
    lappend vssgates $yvss
}

# drains of the two rows joined beside the cascodes
foreach side {a b} dx {0.7 1.4} {
    set x [expr {$xcommon+$dx}]
    foreach y $drains($side) { via2 $x $y }
    trunk $x {*}$drains($side)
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
foreach net {fold_p fold_n} x [list $xfoldp $xfoldn] {
    set ys [lsort -real $folds($net)]
    trunk $x [lindex $ys 0] [lindex $ys end]
    label_at $net m3 $x 20.0
}
set ytapch2 [expr {$ych2-7.0}]
tap ps [expr {$xch2-3.0}] [expr {$xch2+3.0}] $ytapch2
stack $xcascode $ytapch2
rect m1 $xcascode [expr {$ytapch2-0.115}] [expr {$xch2-2.8}] [expr {$ytapch2+0.115}]
trunk $xcascode $cascodeheight [tcl::mathfunc::max {*}$vssgates]
label_at vss m3 $xcascode 25.0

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
trunk 0 $sinkheight [expr {$yn-2.5}]
stack [expr {$xch1+11.6}] $ytapn
trunk [expr {$xch1+11.6}] $ytapn $yvdd
via2 [expr {$xch1+11.6}] $yvdd
strap $yvdd [expr {$xch1+11.6}] $xtailend
label_at vdd m2 [expr {$xch1+13.6}] $yvdd

select top cell
gds write core.gds

# abstract: every label a pin
port makeall
lef write core.lef
quit -noprompt
