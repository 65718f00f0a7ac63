# cayro_comparator layout

set out [file normalize build/layout]
file mkdir $out
cd $out

# Start from an empty cell, not from the last run's view
file delete -force cayro_comparator.mag
load cayro_comparator -force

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

# Tracks above the device row (sources, drains, the upper pair row) and
# below it (gates and the lower pair row). The preamplifier's nets lie next
# to the devices and the logic's farthest from them. INP and INN, and each
# pair of latch nets, have mirrored neighbours, tracks that do not reach
# their span or empty slots (-), because a fF of difference between XP and
# XN or between OUTP and OUTM moves the trip point by several LSB.
array set track {}
array set span {}
set pitch 0.9
set y 15.5
foreach net {PXN UN1 INP PTAIL INN UN2 PXP - XP VREFA XN - - TAIL - - OUTP OUTM - -
             VSS VDD CKB CK1 CK2 RSTB RST OUTPB OUTMB UNDEC Q QN1 QB QBN1 QBN2 QBN3 OUT} {
    set track(up,$net) $y
    set y [expr {$y + $pitch}]
}
set uptop [expr {$y - $pitch}]
set y -15.5
foreach net {PXN OUTM INP PTAIL INN OUTP PXP - - TOPRST CLKC CKB CK1 CK2 RSTB
             OUTPB OUTMB UNDEC Q QB RST IBP} {
    set track(dn,$net) $y
    set y [expr {$y - $pitch}]
}

proc reach {ch net x} {
    global span
    if {![info exists span($ch,$net)]} { set span($ch,$net) [list $x $x]; return }
    lassign $span($ch,$net) a b
    set span($ch,$net) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}

# Drop a terminal at x, y onto its channel track by a metal2 stub
proc stub {ch net x y {shape tall}} {
    global track
    set ty $track($ch,$net)
    via1 $x $y $shape
    vbar m2 $x $y $ty 0.2
    via2 $x $ty
    reach $ch $net $x
}

# Join a net's two tracks by a metal2 column through a gap in the device row
proc hop {net x} {
    global track
    vbar m2 $x $track(dn,$net) $track(up,$net) 0.2
    via2 $x $track(dn,$net)
    via2 $x $track(up,$net)
    reach dn $net $x
    reach up $net $x
}

# Place a MOS from the kit's generator and drop its terminals. Even strips
# take net s and odd strips net d.
proc mos {device name w l nf cx cy s d g {gdir dn} {sddir up}} {
    gen $device $name $cx $cy w $w l $l nf $nf guard 0
    set p [expr {$l + 0.29}]
    set off [expr {[string match pfet* $device] ? 0.32 : 0.275}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf/2.0)*$p}]
        stub $sddir [expr {$k % 2 ? $d : $s}] $x $cy
    }
    set gy [expr {$gdir eq "up" ? $cy + $w/2.0 + $off : $cy - $w/2.0 - $off}]
    set free [expr {2*$cy - $gy}]
    for {set j 0} {$j < $nf} {incr j} {
        set x [expr {$cx + ($j + 0.5 - $nf/2.0)*$p}]
        stub $gdir $g $x $gy wide
        # The generator's own contact on the unused side is under minimum area
        rect m1 [expr {$x-0.18}] [expr {$free-0.13}] [expr {$x+0.18}] [expr {$free+0.13}]
    }
}

# Label a net, as a port when asked
proc pin {net layer x y {port 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    if {$port} { port make }
}

# Draw the INN reset switch, a copy of the TOP reset
mos nfet_01v8 Mrinn 0.42 0.3 1 3.0 0 VREFA INN RST
tap psd 1.5 3.5 4.5 4.0
stub up VSS 4.2 3.75
foreach {net x} {INN 5.2 INP 5.9 PTAIL 6.6} { hop $net $x }

# Draw the preamplifier pair, 4.5 um fingers, ABBA over BAAB with a dummy at
# each row end. The upper row leaves through the upper channel and the lower
# row through the lower one. The well is on VDD, the pair's body in the
# schematic.
set pairx {14.0 21.585 31.315 41.045 50.775 58.36}
foreach {row cy dir pattern} {t 5.0 up {D A B B A D} b -5.0 dn {D B A A B D}} {
    foreach cx $pairx kind $pattern i {1 2 3 4 5 6} {
        set name XM${row}$i
        switch $kind {
            D { mos pfet_01v8_lvt $name 4.5 4 1 $cx $cy PTAIL PTAIL PTAIL $dir $dir }
            A { mos pfet_01v8_lvt $name 4.5 4 2 $cx $cy PTAIL PXP INP $dir $dir }
            B { mos pfet_01v8_lvt $name 4.5 4 2 $cx $cy PTAIL PXN INN $dir $dir }
        }
    }
}
rect nwell 9.93 -11.3 62.43 11.3
ring nsd 10.33 -10.9 62.03 10.9 0.5
ring psd 8.73 -12.5 63.63 12.5 0.5
stub up VDD 61.78 8.0
stub up VSS 8.98 10.0
foreach {net x} {PXP 64.3 PXN 64.9} { hop $net $x }

# Draw the preamplifier tail, the latch tail, the latch pair (ABBA) and the
# cross-coupled PMOS pair, mirrored, in one well on VDD
mos pfet_01v8 Mpt 4 2 2 69.5 0 VDD PTAIL IBP
mos pfet_01v8 Mtail 1 0.5 1 74.5 0 VDD TAIL CKB
# CKB crosses here, away from the latch outputs' columns
hop CKB 72.95
foreach {name cx s d g} {
    Mlpa 78.5 TAIL XP PXN   Mlna 82.1 XN TAIL PXP
    Mlnb 85.7 TAIL XN PXP   Mlpb 89.3 XP TAIL PXN} {
    mos pfet_01v8 $name 4 2 1 $cx 0 $s $d $g
}
mos pfet_01v8 Mcpp 2 0.5 1 93.6 0 XP OUTM OUTP
mos pfet_01v8 Mcpn 2 0.5 1 96.1 0 OUTP XN OUTM
rect nwell 66.0 -3.0 97.5 4.3
tap nsd 66.4 3.3 97.3 3.8
stub up VDD 66.55 3.55

# Draw the latch resets and the cross-coupled NMOS pair, mirrored
foreach {name w l cx s d g} {
    Mrxp 0.42 0.15 99.5 VSS XP CKB      Mrop 0.42 0.15 101.5 VSS OUTM CKB
    Mcnp 2 0.5 103.5 VSS OUTM OUTP      Mcnn 2 0.5 106.0 OUTP VSS OUTM
    Mron 0.42 0.15 108.0 OUTP VSS CKB   Mrxn 0.42 0.15 110.0 XN VSS CKB} {
    mos nfet_01v8 $name $w $l 1 $cx 0 $s $d $g
}
tap psd 98.6 3.5 111.5 4.0
stub up VSS 111.2 3.75
foreach {net x} {OUTP 112.0 OUTM 112.6} { hop $net $x }

# Draw the logic row, far from the inputs: the clock and TOPRST buffers, the
# matched output buffers, UNDEC, the NAND latch and the output driver
set x 115.0
foreach {name w d g} {
    MPc1 0.42 CK1 CLKC   MPc2 1 CK2 CK1       MPc3 1 CKB CK2
    MPr1 0.42 RSTB TOPRST  MPr2 0.42 RST RSTB
    MPbp 0.42 OUTPB OUTP   MPbm 0.42 OUTMB OUTM
    MPu1 0.42 UNDEC CLKC   MPu2 0.42 UNDEC OUTPB  MPu3 0.42 UNDEC OUTMB
    MPq1 0.42 Q OUTPB      MPq2 0.42 Q QB
    MPb0 0.42 QB OUTMB     MPb1 0.42 QB Q  MPb2 0.42 QB RSTB  MPb3 0.42 QB UNDEC
    MPo 1 OUT QB} {
    mos pfet_01v8 $name $w 0.35 1 $x 0 VDD $d $g
    set x [expr {$x + 2.5}]
}
rect nwell 113.8 -3.0 156.6 4.3
tap nsd 114.2 3.3 156.2 3.8
stub up VDD 155.9 3.55

set x 157.2
foreach net {CK1 CK2 RSTB RST OUTPB OUTMB UNDEC Q QB} {
    hop $net $x
    set x [expr {$x + 0.6}]
}

set x 164.0
foreach {name w s d g} {
    MNc1 0.42 VSS CK1 CLKC   MNc2 0.5 VSS CK2 CK1   MNc3 0.5 VSS CKB CK2
    MNr1 0.42 VSS RSTB TOPRST  MNr2 0.42 VSS RST RSTB
    MNbp 0.42 VSS OUTPB OUTP   MNbm 0.42 VSS OUTMB OUTM
    MNu1 0.42 UN1 UNDEC CLKC   MNu2 0.42 UN2 UN1 OUTPB  MNu3 0.42 VSS UN2 OUTMB
    MNq1 0.42 QN1 Q OUTPB      MNq2 0.42 VSS QN1 QB
    MNb0 0.42 QBN1 QB OUTMB    MNb1 0.42 QBN2 QBN1 Q
    MNb2 0.42 QBN3 QBN2 RSTB   MNb3 0.42 VSS QBN3 UNDEC
    MNo 0.5 VSS OUT QB} {
    mos nfet_01v8 $name $w 0.15 1 $x 0 $s $d $g
    set x [expr {$x + 2.5}]
}
tap psd 163.3 3.5 [expr {$x - 1.0}] 4.0
stub up VSS [expr {$x - 1.3}] 3.75
set right [expr {$x}]

# Place RLP (P) and RLN (N) as six series segments each, interdigitated in one
# row of 16 with two dummies at each end: D D P N N P P N N P P N N P D D
# Each output drop falls between two of the pair's stubs
set rx 33.615
set ry [expr {$uptop + 1.0 + 21.7}]
gen res_xhigh_po_1p41 RA $rx $ry l 33.82 nx 16 guard 1
proc rpos {i} { global rx; return [expr {$rx + ($i - 7.5)*1.89}] }
set ptop [expr {$ry + 17.91}]
set pbot [expr {$ry - 17.91}]

# Join adjacent pads on metal1 and skip over a neighbour pair on metal2
proc jump {y a b} { hbar m1 $y [rpos $a] [rpos $b] 0.5 }
proc skip {y a b} {
    via1 [rpos $a] $y; via1 [rpos $b] $y
    hbar m2 $y [rpos $a] [rpos $b] 0.3
}
foreach {a b} {0 1  3 4  7 8  11 12  14 15} { jump $ptop $a $b }
foreach {a b} {2 5  6 9  10 13} { skip $ptop $a $b }
foreach {a b} {0 3  5 6  9 10  14 15} { jump $pbot $a $b }
foreach {a b} {4 7  8 11} { skip $pbot $a $b }

# Run the loads' ends down to the upper channel
foreach {net i} {VSS 1 PXN 12 PXP 13 VSS 14} {
    set x [rpos $i]
    vbar m1 $x [expr {$ry - 18.5}] [expr {$ry - 21.7}] 0.5
    stub up $net $x [expr {$ry - 21.4}]
}

# Tie the dummies' tops to their grounded bottoms
foreach i {1 14} {
    via1 [rpos $i] $ptop
    vbar m2 [rpos $i] $ptop [expr {$ry - 21.4}] 0.3
}

# Place Cinn left of the loads, beside the pair and clear of it, with its top
# plate on INN and its bottom plate on VSS
set cx 2.0
set cy [expr {$uptop + 13.5}]
set side 20.27
gen cap_mim_m3_1 CINN $cx $cy w $side l $side
proc topdrop {net x ytop {w 1.0}} {
    global track
    set ty $track(up,$net)
    vbar m4 $x $ytop $ty $w
    via3 $x $ty
    reach up $net $x
}
topdrop INN $cx $cy

# Reach the bottom plate through the metal4 strip that the generator draws at
# its right edge, because via2 is not allowed under the top plate
topdrop VSS [expr {$cx + $side/2 + 0.67}] [expr {$cy - $side/2 + 0.7}] 0.48

# Extend the ports to the cell edge, the analog ones to the left and the logic ones to the right
set left -10.0
foreach net {VDD VSS INP VREFA} { reach up $net [expr {$left + 0.3}] }
reach dn IBP [expr {$left + 0.3}]
foreach net {CLKC TOPRST} { reach dn $net [expr {$right - 0.3}] }
reach up OUT [expr {$right - 0.3}]

# Give both nets of each matched pair tracks of the same length
foreach {a b} {PXP PXN XP XN OUTP OUTM} {
    foreach ch {up dn} {
        if {![info exists span($ch,$a)] || ![info exists span($ch,$b)]} continue
        set both [concat $span($ch,$a) $span($ch,$b)]
        set span($ch,$a) [list [tcl::mathfunc::min {*}$both] [tcl::mathfunc::max {*}$both]]
        set span($ch,$b) $span($ch,$a)
    }
}

# Lengthen the lighter track of two pairs to even out the loads that the
# layout leaves unequal
foreach {key length} {dn,OUTM 13.0 up,XP 5.5} {
    lset span($key) 1 [expr {[lindex $span($key) 1] + $length}]
}

# Draw the tracks
foreach key [array names span] {
    lassign [split $key ,] ch net
    lassign $span($key) a b
    hbar m3 $track($ch,$net) [expr {$a - 0.25}] [expr {$b + 0.25}] 0.5
}

# Label the ports and the probed nets
foreach net {VDD VSS INP VREFA} { pin $net m3 [expr {$left + 0.3}] $track(up,$net) 1 }
pin IBP m3 [expr {$left + 0.3}] $track(dn,IBP) 1
foreach net {CLKC TOPRST} { pin $net m3 [expr {$right - 0.3}] $track(dn,$net) 1 }
pin OUT m3 [expr {$right - 0.3}] $track(up,OUT) 1
foreach net {INN PXP PXN OUTP OUTM TAIL PTAIL} {
    pin $net m3 [expr {[lindex $span(up,$net) 0] + 0.1}] $track(up,$net)
}

# Write the views
select top cell
catch {cellname delete (UNNAMED)}
writeall force
gds write cayro_comparator.gds
quit -noprompt
