# Layout painting helpers

# Paint a box or a bar, all figures in um
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

proc hbar {layer y x1 x2 w} { rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }
proc vbar {layer x y1 y2 w} { rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }

# Stack vias. A via1 pad is tall on a diffusion strip and wide on a gate contact.
proc via1 {x y {shape tall}} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    if {$shape eq "tall"} { set dx 0.13; set dy 0.16 } else { set dx 0.18; set dy 0.13 }
    foreach layer {m1 m2} { rect $layer [expr {$x-$dx}] [expr {$y-$dy}] [expr {$x+$dx}] [expr {$y+$dy}] }
}

proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect m2 [expr {$x-0.185}] [expr {$y-0.225}] [expr {$x+0.185}] [expr {$y+0.225}]
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}

proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    foreach layer {m3 m4} { rect $layer [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}] }
}

# Draw a tap bar from diffusion up to metal1, and a ring of four bars
proc tap {diff x1 y1 x2 y2} {
    set cont [expr {$diff eq "psd" ? "psc" : "nsc"}]
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1+0.15}] [expr {$y1+0.15}] [expr {$x2-0.15}] [expr {$y2-0.15}]
    rect li $x1 $y1 $x2 $y2
    rect mcon [expr {$x1+0.15}] [expr {$y1+0.15}] [expr {$x2-0.15}] [expr {$y2-0.15}]
    rect m1 $x1 $y1 $x2 $y2
}

proc ring {diff x1 y1 x2 y2 w} {
    tap $diff $x1 $y1 $x2 [expr {$y1+$w}]
    tap $diff $x1 [expr {$y2-$w}] $x2 $y2
    tap $diff $x1 $y1 [expr {$x1+$w}] $y2
    tap $diff [expr {$x2-$w}] $y1 $x2 $y2
}

# Centre a generated cell's bounding box on cx, cy
proc place {name cx cy} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$cx - ($x1+$x2)/400.0}]
    set dy [expr {$cy - ($y1+$y2)/400.0}]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
}

proc gen {device name cx cy args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    place $name $cx $cy
}

# Label a net, as a port when asked
proc pin {net layer x y {port 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    if {$port} { port make }
}

# Keep channels of horizontal metal3 tracks, one role a track, step apart. A
# terminal is a net, or a role and a net when the net rides another role's
# track. Each net holds a segment of its track over the span of its stubs,
# so local nets of neighbouring units can share one track.
array set track {}
array set span {}
proc channel {ch y step roles} {
    global track
    foreach role $roles {
        set track($ch,$role) $y
        set y [expr {$y + $step}]
    }
}

proc reach {ch net x} {
    global span
    lassign $net role name
    if {$name eq ""} { set name $role }
    set key $ch,$role,$name
    if {![info exists span($key)]} { set span($key) [list $x $x]; return }
    lassign $span($key) a b
    set span($key) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}

# Drop a terminal at x, y onto its channel's track by a metal2 stub
proc stub {ch net x y {shape tall}} {
    global track
    set ty $track($ch,[lindex $net 0])
    via1 $x $y $shape
    vbar m2 $x $y $ty 0.2
    via2 $x $ty
    reach $ch $net $x
}

# Join one net's tracks in several channels by a metal2 column; args are
# channel and role pairs
proc hop {x net args} {
    global track
    set ys {}
    foreach {ch role} $args {
        lappend ys $track($ch,$role)
        via2 $x $track($ch,$role)
        reach $ch [list $role $net] $x
    }
    vbar m2 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.2
}

# Run a metal4 bar from y1 to a net's track, such as from a MIM's top plate
proc topdrop {ch net x y1 {w 1.0}} {
    global track
    set ty $track($ch,$net)
    vbar m4 $x $y1 $ty $w
    via3 $x $ty
    reach $ch $net $x
}

# Place a MOS from the kit's generator and drop its terminals, the strips to
# channel sdch and the gates to channel gch. Even strips take terminal s and
# odd strips terminal d. The gates are contacted on the side of their track.
# A gate pitch under 0.85 um leaves no room for a gate via2 between the strip
# stubs, so such gates must go to the other side from the strips.
proc mos {device name w l nf cx cy s d g {gch up} {sdch up}} {
    global track
    gen $device $name $cx $cy w $w l $l nf $nf guard 0
    set p [expr {$l + 0.29}]
    set off [expr {[string match pfet* $device] ? 0.32 : 0.275}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf/2.0)*$p}]
        stub $sdch [expr {$k % 2 ? $d : $s}] $x $cy
    }
    set up [expr {$track($gch,[lindex $g 0]) > $cy}]
    set gy [expr {$up ? $cy + $w/2.0 + $off : $cy - $w/2.0 - $off}]
    set free [expr {2*$cy - $gy}]
    for {set j 0} {$j < $nf} {incr j} {
        set x [expr {$cx + ($j + 0.5 - $nf/2.0)*$p}]
        stub $gch $g $x $gy wide
        # The generator's own contact on the unused side is under minimum area
        rect m1 [expr {$x-0.18}] [expr {$free-0.13}] [expr {$x+0.18}] [expr {$free+0.13}]
    }
}

# Draw every net's segment of its track
proc tracks {} {
    global track span
    foreach key [array names span] {
        lassign [split $key ,] ch role net
        lassign $span($key) a b
        hbar m3 $track($ch,$role) [expr {$a - 0.25}] [expr {$b + 0.25}] 0.5
    }
}
