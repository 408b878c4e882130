load output_stage -silent
units internal
snap internal
source [file join [file dirname [info script]] procs.tcl]

proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

# the pins that go down to the channel: x, the via's y, net
set stubs {}
proc stub {x y net} {
    global stubs
    via1 $x $y
    lappend stubs $x $y $net
}

# one device in its own guard ring, ring's lower left corner at x yrow, gate contacts at the bottom
# columns: one entry a column, "ring" (li to the ring's top side), "gate" (m1 to the gate rail)
# or the net whose m2 stub goes down to the channel; the gate rail goes right into the gap
proc place {type name x w l nf columns gate} {
    global yrow gap
    set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p topc 0
    dict set p botc 1
    dict set p viagb 100
    box values [um $x] [um $yrow] [um $x] [um $yrow]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$p

    set g [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set bottom [expr {$yrow+0.345+$g+0.165}]
    set pad [expr {$bottom-$g}]
    set top [expr {$bottom+$w}]
    set ring1 [expr {$yrow+$w+0.13+$g+0.165+0.69}]
    set width [expr {($nf-1)*($l+0.29)+$l+1.43}]
    set xgate [expr {$x+$width+$gap/2.0}]

    # ring to its supply
    stub $x $yrow [expr {$type eq "pfet" ? "vdd" : "vss"}]

    set k 0
    set previous ring
    foreach net $columns {
        set xc [expr {$x+0.57+$k*($l+0.29)}]
        if {$net eq "ring"} {
            li $xc $top $ring1
        } elseif {$net eq "gate"} {
            set side [expr {$k == 0 ? 1 : -1}]
            rect m1 [expr {min($xc-0.115*$side,$xc+0.265*$side)}] [expr {$pad-0.115}] \
                [expr {max($xc-0.115*$side,$xc+0.265*$side)}] [expr {$bottom+0.1}]
        } else {
            # short fingers: the second via above the first, so that the m2 pads clear
            set y [expr {$bottom+0.18}]
            if {$l < 0.5 && $previous ne "ring" && $previous ne "gate"} { set y [expr {$y+0.5}] }
            rect m1 [expr {$xc-0.115}] $bottom [expr {$xc+0.115}] [expr {$y+0.18}]
            stub $xc $y $net
        }
        set previous $net
        incr k
    }
    set x0 [expr {$x+0.57+($l+0.29)*0.5}]
    rect m1 $x0 [expr {$pad-0.115}] [expr {$xgate+0.13}] [expr {$pad+0.115}]
    stub $xgate $pad $gate
    return [dict create next [expr {$x+$width+$gap}] top $ring1]
}

# floorplan: the two cc plates side by side at the bottom, their m3 bottom plates (miller)
# joined along their top edge; the channel of m3 tracks above them, one a net; the nmos and
# the pmos devices in one row above the channel, every pin an m2 stub down to its track
set xcc2 90.0
set ycap 87.0
set gap 2.0

# channel tracks, bottom up: name width
set tracks {
    plate 0.6 out 1.2 out1 1.0 hold 0.4 hold_gate 0.4 hold_ref 0.4 preset_level 0.4
    preset_supply 0.4 preset_b 0.4 bias_out 0.6 calon 0.4 calonb 0.4 preset 0.4 vss 1.0 vdd 1.0
}
set y [expr {$ycap+1.6}]
foreach {net width} $tracks {
    set track($net) [expr {$y+$width/2.0}]
    set trackwidth($net) $width
    set y [expr {$y+$width+0.4}]
}
set yrow [expr {$y+0.6}]

# cc: two 86.6 um plates, top plate (plate) first
foreach name {xcc1 xcc2} x [list 0 $xcc2] {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w 86.6
    dict set p l 86.6
    dict set p wmax 86.6
    dict set p lmax 86.6
    box values [um $x] 0 [um $x] 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
}

# nmos row, then rz, then the pmos row in its well
set x 20.0
set nmos {
    xno  20 1    10 {ring out ring out ring out ring out ring out ring} out1
    xnms 20 0.15 1  {out1 plate} calonb
    xnhs 10 0.15 1  {plate hold} calon
    xnhg 20 1    1  {gate hold_ref} hold_gate
    xnhf 20 1    1  {vdd hold} hold_gate
    xnhd 2.67 1  1  {gate ring} hold
    xnhr 2.67 1  1  {gate ring} hold_ref
    xnpf 20 1    1  {preset_supply preset_level} hold_gate
    xnpd 4 1     1  {gate ring} preset_level
    xnps 2 0.15  1  {out1 preset_level} preset
    xnsi 0.42 0.15 1 {ring preset_b} preset
}
set ymax $yrow
foreach {name w l nf columns gate} $nmos {
    set d [place nfet $name $x $w $l $nf $columns $gate]
    set x [dict get $d next]
    set ymax [expr {max($ymax,[dict get $d top])}]
}

# rz: res_high_po 2.85 x 4, lower head to miller, upper head to out, ring on vss
set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set p w 2.85
dict set p wmax 2.85
dict set p l 4
dict set p viagb 100
box values [um $x] [um $yrow] [um $x] [um $yrow]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrz {*}$p
set xbody [expr {$x+0.565+2.85/2.0}]
stub $x $yrow vss
via1 [expr {$xbody-0.8}] [expr {$yrow+1.0}]
set xmiller [expr {$xbody-0.8}]
stub [expr {$xbody+0.8}] [expr {$yrow+7.64}] out
set x [expr {$x+2.85+1.13+3.0}]

set xwell0 [expr {$x-0.5}]
set pmos {
    xpms 20 0.15 1  {out1 plate} calon
    xphs 10 0.15 1  {plate hold} calonb
    xppe 4 0.15  1  {ring preset_supply} calonb
    xpsi 0.84 0.15 1 {ring preset_b} preset
    xpps 2 0.15  1  {out1 preset_level} preset_b
    xphd 4 1     1  {ring hold_gate} bias_out
    xpo  20 1    16 {gate ring out ring out ring out ring out ring out ring out ring out ring out} bias_out
}
foreach {name w l nf columns gate} $pmos {
    set d [place pfet $name $x $w $l $nf $columns $gate]
    set x [dict get $d next]
    set ymax [expr {max($ymax,[dict get $d top])}]
}
rect nwell $xwell0 [expr {$yrow-0.5}] [expr {$x-$gap+0.5}] [expr {$ymax+0.5}]

# stubs down to their tracks
foreach {xs ys net} $stubs {
    rect m2 [expr {$xs-0.1}] $track($net) [expr {$xs+0.1}] $ys
    via2 $xs $track($net)
    lappend span($net) $xs
}

# miller: rz's lower head down to the bottom plates' joined top edge
rect m3 0 [expr {$ycap-0.2}] [expr {$xcc2+88.46}] [expr {$ycap+1.0}]
rect m3 88.0 0.5 [expr {$xcc2+0.5}] [expr {$ycap+1.0}]
rect m2 [expr {$xmiller-0.1}] [expr {$ycap+0.5}] [expr {$xmiller+0.1}] [expr {$yrow+1.0}]
via2 $xmiller [expr {$ycap+0.5}]

# plate: an m4 bar over the plate track joins both top plates
set yplate $track(plate)
rect m4 20.0 [expr {$yplate-0.5}] [expr {$xcc2+60.0}] [expr {$yplate+0.5}]
rect m4 20.0 80.0 23.0 [expr {$yplate-0.5}]
rect m4 [expr {$xcc2+57.0}] 80.0 [expr {$xcc2+60.0}] [expr {$yplate-0.5}]

foreach {net width} $tracks {
    set xs [lsort -real $span($net)]
    set x1 [expr {[lindex $xs 0]-0.3}]
    set x2 [expr {[lindex $xs end]+0.3}]
    if {$net eq "plate"} {
        set x1 [expr {min($x1,25.0)}]
        via3 [expr {$x1+0.3}] $yplate
        via3 [expr {$x2-0.3}] $yplate
    }
    set h [expr {$width/2.0}]
    rect m3 $x1 [expr {$track($net)-$h}] $x2 [expr {$track($net)+$h}]
    label_at $net m3 [expr {$x1+0.2}] $track($net)
}
label_at miller m3 [expr {$xcc2-1.0}] [expr {$ycap+0.4}]

# ports in the subcircuit's order, the other labels plain
set index 1
foreach net {out1 out bias_out calon calonb preset vdd vss} {
    box values [um [expr {[lindex [lsort -real $span($net)] 0]-0.1}]] [um $track($net)] \
        [um [expr {[lindex [lsort -real $span($net)] 0]-0.1}]] [um $track($net)]
    port make $index
    incr index
}

select top cell
gds write output_stage.gds
lef write output_stage.lef
quit -noprompt
