load load -silent
units internal
snap internal
source [file join [file dirname [info script]] procs.tcl]

# res_high_po bodies side by side in one guard ring, lower left ring corner at x y
proc resistor {name x y w l nx args} {
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p w $w
    dict set p wmax $w
    dict set p l $l
    dict set p nx $nx
    foreach {key value} $args { dict set p $key $value }
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$p
    set bodies {}
    for {set k 0} {$k < $nx} {incr k} { lappend bodies [expr {$x+0.565+$w/2.0+$k*($w+0.48)}] }
    return [dict create bodies $bodies bottom [expr {$y+1.65}] top [expr {$y+$l+3.64}]]
}

proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}

proc pin {name layer x y} {
    label_at $name $layer $x $y
    port make
}

# abutted guarded units in one row; a unit is {fingers columns gate}, where column
# and gate net "rail" go to the ring (dummies, and sources on the body net)
proc units {type prefix x y w l list {first {}}} {
    global columns fingers
    set index 0
    foreach unit $list {
        lassign $unit nf pattern gate
        set ring [expr {$index ? {} : $first}]
        set r [row $type $prefix$index $x $y $w $l $nf 1 {*}$ring]
        foreach column [dict get $r columns] net $pattern {
            if {$net eq "rail"} {
                li $column [dict get $r ring0] [dict get $r bottom]
            } else {
                lappend columns($net) $column
            }
        }
        foreach finger [dict get $r fingers] {
            if {$gate eq "rail"} {
                li $finger [dict get $r pad] [dict get $r ring1]
            } else {
                lappend fingers($gate) $finger
            }
        }
        set x [expr {$x+[dict get $r width]}]
        incr index
    }
    dict set r end $x
    return $r
}

# drain and source columns of net onto a strap at y, from x1 to x2 at least
proc columns_to {net y {x1 {}} {x2 {}}} {
    global columns
    set xs [lsort -real $columns($net)]
    foreach x $xs { via1 $x $y }
    if {$x1 eq ""} { set x1 [lindex $xs 0] }
    if {$x2 eq ""} { set x2 [lindex $xs end] }
    strap $y [expr {min($x1,[lindex $xs 0])}] [expr {max($x2,[lindex $xs end])}]
}

# gate fingers of net onto a strap just off the pad line
proc gates_to {net pad {x1 {}} {x2 {}}} {
    global fingers
    set xs [lsort -real $fingers($net)]
    foreach x $xs { set y [padvia $x $pad 1] }
    if {$x1 eq ""} { set x1 [lindex $xs 0] }
    if {$x2 eq ""} { set x2 [lindex $xs end] }
    strap $y [expr {min($x1,[lindex $xs 0])}] [expr {max($x2,[lindex $xs end])}]
    return $y
}

# res_high_po bodies joined in series, alternately at the far and near heads
# a chain of nx bodies ends at the bottom heads for odd joins from the top, at the top otherwise
proc chain {r l first} {
    set bodies [dict get $r bodies]
    set side $first
    for {set k 0} {$k < [llength $bodies]-1} {incr k} {
        set x1 [lindex $bodies $k]
        set x2 [lindex $bodies [expr {$k+1}]]
        set y [dict get $r [expr {$side eq "top" ? "top" : "bottom"}]]
        rect m1 [expr {$x1-0.3}] [expr {$y-1.05}] [expr {$x2+0.3}] [expr {$y+1.05}]
        set side [expr {$side eq "top" ? "bottom" : "top"}]
    }
}

# floorplan
set xc 70.0
set xvdd 28.0
set xvss 29.0
set gap 3.5

# nmos cascodes: bias diode, dummy, ABBAABBA, dummy
# a: out1 over casc_p, b: mirror over casc_n
set a {2 {casc_p out1 casc_p} bias_cascn}
set b {2 {casc_n mirror casc_n} bias_cascn}
set dummy {1 {rail rail} rail}
set ncascodes [list {4 {nlevel bias_cascn nlevel bias_cascn nlevel} bias_cascn} $dummy $a $b $b $a $a $b $b $a $dummy]
set arraywidth [expr {2*3.43+8*5.72}]
set xn [expr {$xc-$arraywidth/2-10.3}]
set r [units nfet nc $xn 0 10 2 $ncascodes {viagl 100}]
set bn [dict get $r bottom]
set padn [dict get $r pad]
set ringn [dict get $r ring1]
set xout1 [expr {$xc-$arraywidth/2-1.2}]
set xmirror [expr {$xc+$arraywidth/2+1.2}]
set ynlevel [expr {$bn+1.0}]
columns_to nlevel $ynlevel
columns_to casc_p [expr {$bn+2.0}] $xout1 $xmirror
columns_to casc_n [expr {$bn+3.0}] $xout1 $xmirror
set yout1n [expr {$bn+6.0}]
set ymirrorn [expr {$bn+7.0}]
columns_to out1 $yout1n $xout1 $xmirror
columns_to mirror $ymirrorn $xout1 $xmirror
set ydiode [expr {$bn+9.0}]
columns_to bias_cascn $ydiode
set ygate [gates_to bias_cascn $padn]
set xdiode [expr {$xn+5.15}]
via2 $xdiode $ydiode
via2 $xdiode $ygate
trunk $xdiode $ydiode $ygate
pin casc_p m2 [expr {$xmirror+0.2}] [expr {$bn+2.0}]
pin casc_n m2 [expr {$xmirror+0.2}] [expr {$bn+3.0}]
pin bias_cascn m2 [expr {$xn+3.0}] $ygate
set yrail [expr {$bn+5.0}]
via1 $xn $yrail
strap $yrail $xvss $xn
via2 $xvss $yrail
set yvsslow $yrail

# pmos cascodes: bias diode, dummy, ABBAABBA, dummy
# a: out1 over drain_out, b: mirror over drain_ref
set a {2 {drain_out out1 drain_out} bias_cascp}
set b {2 {drain_ref mirror drain_ref} bias_cascp}
set pcascodes [list {4 {plevel bias_cascp plevel bias_cascp plevel} bias_cascp} $dummy $a $b $b $a $a $b $b $a $dummy]
set arraywidth [expr {2*2.43+8*3.72}]
set xpc [expr {$xc-$arraywidth/2-6.3}]
set yp [expr {$ringn+$gap}]
set xnlevel [lindex $columns(nlevel) 0]
array unset columns
set r [units pfet pc $xpc $yp 12.5 1 $pcascodes {viagl 100}]
set bp [dict get $r bottom]
set padp [dict get $r pad]
set ringp [dict get $r ring1]
set yout1p [expr {$bp+1.0}]
set ymirrorp [expr {$bp+2.0}]
columns_to out1 $yout1p $xout1 $xmirror
columns_to mirror $ymirrorp $xout1 $xmirror
foreach net {out1 mirror} x [list $xout1 $xmirror] {
    via2 $x [set y${net}n]
    via2 $x [set y${net}p]
}
set xdrainref [expr {$xc+20.5}]
set xdrainout [expr {$xc+21.3}]
set xpa [expr {$xc-$arraywidth/2}]
set ydrainref [expr {$bp+5.0}]
set ydrainout [expr {$bp+7.0}]
columns_to drain_ref $ydrainref $xpa $xdrainout
columns_to drain_out $ydrainout $xpa $xdrainout
via2 $xdrainref $ydrainref
via2 $xdrainout $ydrainout
set yplevel [expr {$bp+8.4}]
columns_to plevel $yplevel
set ydiode [expr {$bp+11.0}]
columns_to bias_cascp $ydiode
set ygate [gates_to bias_cascp $padp]
set xdiode [expr {$xpc+2.86}]
via2 $xdiode $ydiode
via2 $xdiode $ygate
trunk $xdiode $ydiode $ygate
pin bias_cascp m2 [expr {$xpc+3.0}] $ygate
set yrail [expr {$bp+3.5}]
via1 $xpc $yrail
strap $yrail $xvdd $xpc
via2 $xvdd $yrail
set yvddlow $yrail

# load pair: dummy, AABBBBAA on shared vdd sources, dummy
set y3 [expr {$ringp+2.0}]
set xl [expr {$xc-12.02}]
set xplevel [lindex $columns(plevel) 0]
array unset columns
set pattern {rail rail load_a rail load_b rail load_b rail load_a rail rail}
set r [row pfet load $xl $y3 5 2 10 1 viagl 100]
foreach column [dict get $r columns] net $pattern {
    if {$net eq "rail"} {
        li $column [dict get $r ring0] [dict get $r bottom]
    } else {
        lappend columns($net) $column
    }
}
set loadfingers [dict get $r fingers]
foreach x [list [lindex $loadfingers 0] [lindex $loadfingers end]] { li $x [dict get $r pad] [dict get $r ring1] }
set fingers(load_gate) [lrange $loadfingers 1 end-1]
set b3 [dict get $r bottom]
set ringl [dict get $r ring1]
set yloadgate [gates_to load_gate [dict get $r pad]]
set yrail [expr {$b3+2.5}]
via1 $xl $yrail
strap $yrail $xvdd $xl
via2 $xvdd $yrail

# ch3: load_a|drain_ref f1b, drain_ref|load_b f2b on the left, mirrored with a and b swapped on the right
set xch3 [expr {$xl+24.04+4.5}]
set ych3 [expr {$b3+4.5}]
set ch3straps [dict create load_a [expr {$ych3-3}] load_b [expr {$ych3-1}] drain_ref [expr {$ych3+1}] drain_out [expr {$ych3+3}]]
set ch3 {
    p3a1 -2.4 f1b load_a drain_ref
    p3b2 -0.8 f2b drain_ref load_b
    p3a2  0.8 f2b load_a drain_out
    p3b1  2.4 f1b drain_out load_b
}
foreach {name dx clock left right} $ch3 {
    lassign [device pfet $name [expr {$xch3+$dx}] $ych3 10] xleft xright ytop_pad ybottom_pad
    via1 $xleft [dict get $ch3straps $left]
    via1 $xright [dict get $ch3straps $right]
    if {$clock eq "f1b"} {
        set yf1 [padvia [expr {$xch3+$dx}] $ytop_pad 1]
    } else {
        set yf2 [padvia [expr {$xch3+$dx}] $ybottom_pad -1]
    }
}
set xloada [lindex [lsort -real $columns(load_a)] 0]
foreach net {load_a load_b} {
    set y [dict get $ch3straps $net]
    foreach x $columns($net) { via1 $x $y }
    strap $y $xloada [expr {$xch3+2.62}]
}
foreach net {drain_ref drain_out} x [list $xdrainref $xdrainout] {
    set y [dict get $ch3straps $net]
    strap $y [expr {$xch3-2.62}] $xdrainout
    via2 $x $y
}
trunk $xdrainref $ydrainref [dict get $ch3straps drain_ref]
trunk $xdrainout $ydrainout [dict get $ch3straps drain_out]
strap $yf1 [expr {$xch3-2.6}] [expr {$xch3+2.6}]
strap $yf2 [expr {$xch3-2.6}] [expr {$xch3+2.6}]
pin f1b m2 [expr {$xch3+2.6}] $yf1
pin f2b m2 [expr {$xch3+2.6}] $yf2
rect nwell [expr {$xl+24.04}] $ringp [expr {$xch3+4.0}] [expr {$ych3+5.9}]

# balance amplifier: replica and sense units side by side, pmos diodes beside
set y4 [expr {$ych3+8.46}]
set rep {1 {rail bias_rep} bias_rep}
set sense {1 {rail sense} mirror}
set mirrorunit {1 {rail balance} bias_rep}
set xb [expr {$xc-24.0}]
array unset columns
set r [units nfet bn $xb $y4 2.22 1 [list $dummy $rep $sense $sense $rep $mirrorunit $rep $sense $dummy] {viagl 100}]
set b4 [dict get $r bottom]
set pad4 [dict get $r pad]
set far [expr {[dict get $r ring1]+0.8}]
set xrep [expr {$xb-0.8}]
columns_to bias_rep [expr {$b4+0.45}] $xrep
set yrepgate [gates_to bias_rep $pad4 $xrep]
via2 $xrep [expr {$b4+0.45}]
via2 $xrep $yrepgate
trunk $xrep [expr {$b4+0.45}] $yrepgate
pin bias_rep m2 $xrep [expr {$b4+0.45}]
foreach x $fingers(mirror) {
    stub $x $pad4 [expr {$far+0.18}]
    via1 $x $far
}
strap $far [lindex $fingers(mirror) 0] $xmirror
via2 $xmirror $far
trunk $xmirror $ymirrorn $far
set ytop [expr {$far-1.0}]
trunk $xout1 $yout1n $ytop
pin out1 m3 $xout1 $ytop
set yrail [expr {$b4+1.425}]
via1 $xb $yrail
strap $yrail $xvss $xb
via2 $xvss $yrail
set yvsshigh $yrail

set xbp [expr {$xc+2.0}]
set r [units pfet bp $xbp $y4 4 1 [list $dummy {1 {rail sense} sense} {1 {rail sense} sense} {1 {rail balance} sense} {1 {rail sense} sense} $dummy] {viagl 100}]
set xsense [expr {[dict get $r end]+0.9}]
columns_to sense [expr {$b4+1.1}] {} $xsense
columns_to balance [expr {$b4+1.75}]
set ysensegate [gates_to sense [dict get $r pad] {} $xsense]
via2 $xsense [expr {$b4+1.1}]
via2 $xsense $ysensegate
trunk $xsense [expr {$b4+1.1}] $ysensegate
pin balance m2 [expr {$xc-5.0}] [expr {$b4+1.75}]
set yrail [expr {$y4+0.2}]
via1 $xbp $yrail
strap $yrail $xvdd $xbp
via2 $xvdd $yrail
set yvddhigh $yrail

# cascode bias resistors, both ends of each chain on one side
set r [resistor rpl 1.0 0 0.69 20 12 viagr 100]
chain $r 20 bottom
set bodies [dict get $r bodies]
set yhead [dict get $r top]
via1 [lindex $bodies 0] [expr {$yhead+0.66}]
strap [expr {$yhead+0.66}] [lindex $bodies 0] $xvdd
via2 $xvdd [expr {$yhead+0.66}]
set yvddtop [expr {$yhead+0.66}]
via1 [lindex $bodies end] $yplevel
strap $yplevel [lindex $bodies end] $xplevel
set xring [expr {1.0+1.13+12*0.69+11*0.48}]

set xrn [expr {$xring+1.3}]
set r [resistor rnl $xrn 0 0.69 24.5 6 viagr 100]
chain $r 24.5 top
set bodies [dict get $r bodies]
via1 [lindex $bodies 0] 0.9
strap 0.9 [lindex $bodies 0] $xvss
via2 $xvss 0.9
via1 [lindex $bodies end] $ynlevel
strap $ynlevel [lindex $bodies end] $xnlevel
rect li $xring -0.085 $xrn 0.085
set xringn [expr {$xrn+1.13+6*0.69+5*0.48}]
via1 $xringn 3.5
strap 3.5 $xringn $xvss
via2 $xvss 3.5

# balance loop compensation: 30 um of resistor as two bodies, mim plate under the coupling node
set xcap [expr {$xmirror+2.5}]
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 22.4
dict set p l 22.4
box values [um $xcap] 0 [um $xcap] 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cmg {*}$p
set ycoupling 11.0
set xcoupling [expr {$xcap-1.6}]
rect m4 [expr {$xcoupling-0.25}] [expr {$ycoupling-0.3}] [expr {$xcap+1.0}] [expr {$ycoupling+0.3}]
via3 $xcoupling $ycoupling

set ymg 31.0
set r [resistor rmg $xcap $ymg 1 15 2 viagl 100]
chain $r 15 top
lassign [dict get $r bodies] xmirrorbody xcouplingbody
set yhead [dict get $r bottom]
via1 $xmirrorbody [expr {$yhead-0.5}]
strap [expr {$yhead-0.5}] $xmirror $xmirrorbody
via2 $xmirror [expr {$yhead-0.5}]
via1 $xcouplingbody [expr {$yhead+0.5}]
strap [expr {$yhead+0.5}] $xcoupling $xcouplingbody
via2 $xcoupling [expr {$yhead+0.5}]
trunk $xcoupling $ycoupling [expr {$yhead+0.5}]
label_at coupling m3 $xcoupling 20.0

# load_gate from the plate's top edge
set xplate [expr {$xcap+12.0}]
set yload [expr {$ych3+7.5}]
rect m3 [expr {$xplate-0.2}] 22.0 [expr {$xplate+0.2}] $yload
via2 $xplate $yload
set xloadgate [expr {$xl+24.04-0.7}]
strap $yload $xloadgate $xplate
via2 $xloadgate $yload
via2 $xloadgate $yloadgate
strap $yloadgate [lindex $fingers(load_gate) end] $xloadgate
trunk $xloadgate $yloadgate $yload
pin load_gate m2 [expr {$xplate-2.0}] $yload

# vss along the top to the resistor's ring
set yvsstop [expr {$ymg+15+5.29-0.8}]
via1 $xcap $yvsstop
strap $yvsstop $xvss $xcap
via2 $xvss $yvsstop

# supplies
trunk $xvss 0.9 $yvsstop
trunk $xvdd $yvddlow $yvddhigh
pin vss m3 $xvss 10.0
pin vdd m3 $xvdd 30.0

# inner nets named for the extraction
label_at mirror m3 $xmirror 12.0
label_at drain_ref m3 $xdrainref 30.0
label_at drain_out m3 $xdrainout 30.0
label_at load_a m2 [expr {$xch3+2.6}] [dict get $ch3straps load_a]
label_at load_b m2 [expr {$xch3+2.6}] [dict get $ch3straps load_b]
label_at sense m3 $xsense [expr {$b4+2.0}]
label_at nlevel m2 27.0 $ynlevel
label_at plevel m2 27.0 $yplevel

select top cell
gds write load.gds
lef write load.lef
quit -noprompt
