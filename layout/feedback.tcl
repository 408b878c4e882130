load feedback -silent
units internal
snap internal
source [file join [file dirname [info script]] procs.tcl]

# one row of 104 unit bodies: two dummies at each end, r1 in the middle of the 100
set units 104
set first 2
set last 101
set r1 52
set length 3.18
set width 1.41
set pitch [expr {$width+0.48}]

set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set p l $length
dict set p nx $units
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 units {*}$p

# head metal of body k, from the generator's pitch
proc left {k} { return [expr {0.615+$k*$::pitch}] }
proc right {k} { return [expr {1.925+$k*$::pitch}] }
proc centre {k} { return [expr {1.27+$k*$::pitch}] }
set bottom0 0.595
set bottom1 2.7
set top0 [expr {$length+2.59}]
set top1 [expr {$length+4.695}]
set ybottom 1.65
set ytop [expr {$length+3.64}]
set ring [expr {$length+5.375}]

# dummies: both heads on the guard ring, so they are shorted
foreach k [list 0 1 [expr {$last+1}] [expr {$last+2}]] {
    rect li [left $k] 0.0 [right $k] 0.6
    rect li [left $k] [expr {$top1-0.1}] [right $k] $ring
}

# rf: adjacent heads bridged in metal 1, top and bottom in turn
set chain {}
for {set k $first} {$k <= $last} {incr k} {
    if {$k != $r1} { lappend chain $k }
}
set side bottom
for {set i 0} {$i < [llength $chain]-1} {incr i} {
    set a [lindex $chain $i]
    set b [lindex $chain [expr {$i+1}]]
    set side [expr {$side eq "bottom" ? "top" : "bottom"}]
    set y0 [set ${side}0]
    set y1 [set ${side}1]
    if {$b == $a+1} {
        rect m1 [right $a] [expr {$y0+0.3}] [left $b] [expr {$y1-0.3}]
    } else {
        # over r1 in metal 2
        set y [set y$side]
        via1 [centre $a] $y
        via1 [centre $b] $y
        rect m2 [expr {[centre $a]-0.18}] [expr {$y-0.15}] [expr {[centre $b]+0.18}] [expr {$y+0.15}]
    }
}

# fb: from the chain's end to r1's top head in metal 2, over the top bridges
set end [lindex $chain end]
set yfb [expr {$ytop+0.6}]
via1 [centre $end] $yfb
via1 [centre $r1] $yfb
rect m2 [expr {[centre $r1]-0.18}] [expr {$yfb-0.15}] [expr {[centre $end]+0.18}] [expr {$yfb+0.15}]

# guard ring tap in metal 1
rect mcon 0.2 -0.085 0.37 0.085
rect mcon 0.56 -0.085 0.73 0.085
rect m1 0.14 -0.115 0.79 0.115

# ports, on metal 1 of this cell over the heads
foreach {name k y} [list out [lindex $chain 0] $ybottom ref $r1 [expr {$ybottom-0.6}]] {
    rect m1 [expr {[centre $k]-0.3}] [expr {$y-0.2}] [expr {[centre $k]+0.3}] [expr {$y+0.2}]
    label_at $name m1 [centre $k] $y
}
label_at fb m2 [expr {[centre $r1]+1.0}] $yfb
label_at vss m1 0.465 0.0

select top cell
gds write feedback.gds

# abstract: every label a pin
port makeall
lef write feedback.lef
quit -noprompt
