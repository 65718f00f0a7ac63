# cayro_comparator layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

set out [file normalize build/layout]
file mkdir $out
cd $out

# Start from an empty cell, not from the last run's view
file delete -force cayro_comparator.mag
load cayro_comparator -force

# Tracks above the device row (sources, drains, the upper pair row) and
# below it (gates and the lower pair row). The preamplifier's nets lie next
# to the devices and the logic's farthest from them. INP and INN, and each
# pair of latch nets, have mirrored neighbours, tracks that do not reach
# their span or empty slots (-), because a fF of difference between XP and
# XN or between OUTP and OUTM moves the trip point by several LSB.
channel up 15.5 0.9 {PXN UN1 INP PTAIL INN UN2 PXP - XP VREFA XN - - TAIL - - OUTP OUTM - -
                     VSS VDD CKB CK1 CK2 RSTB RST OUTPB OUTMB UNDEC Q QN1 QB QBN1 QBN2 QBN3 OUT}
set uptop $track(up,OUT)
channel dn -15.5 -0.9 {PXN OUTM INP PTAIL INN OUTP PXP - - TOPRST CLKC CKB CK1 CK2 RSTB
                       OUTPB OUTMB UNDEC Q QB RST IBP}

# Draw the INN reset switch, a copy of the TOP reset
mos nfet_01v8 Mrinn 0.42 0.3 1 3.0 0 VREFA INN RST dn
tap psd 1.5 3.5 4.5 4.0
stub up VSS 4.2 3.75
foreach {net x} {INN 5.2 INP 5.9 PTAIL 6.6} { hop $x $net dn $net up $net }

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
foreach {net x} {PXP 64.3 PXN 64.9} { hop $x $net dn $net up $net }

# Draw the preamplifier tail, the latch tail, the latch pair (ABBA) and the
# cross-coupled PMOS pair, mirrored, in one well on VDD
mos pfet_01v8 Mpt 4 2 2 69.5 0 VDD PTAIL IBP dn
mos pfet_01v8 Mtail 1 0.5 1 74.5 0 VDD TAIL CKB dn
# CKB crosses here, away from the latch outputs' columns
hop 72.95 CKB dn CKB up CKB
foreach {name cx s d g} {
    Mlpa 78.5 TAIL XP PXN   Mlna 82.1 XN TAIL PXP
    Mlnb 85.7 TAIL XN PXP   Mlpb 89.3 XP TAIL PXN} {
    mos pfet_01v8 $name 4 2 1 $cx 0 $s $d $g dn
}
mos pfet_01v8 Mcpp 2 0.5 1 93.6 0 XP OUTM OUTP dn
mos pfet_01v8 Mcpn 2 0.5 1 96.1 0 OUTP XN OUTM dn
rect nwell 66.0 -3.0 97.5 4.3
tap nsd 66.4 3.3 97.3 3.8
stub up VDD 66.55 3.55

# Draw the latch resets and the cross-coupled NMOS pair, mirrored
foreach {name w l cx s d g} {
    Mrxp 0.42 0.15 99.5 VSS XP CKB      Mrop 0.42 0.15 101.5 VSS OUTM CKB
    Mcnp 2 0.5 103.5 VSS OUTM OUTP      Mcnn 2 0.5 106.0 OUTP VSS OUTM
    Mron 0.42 0.15 108.0 OUTP VSS CKB   Mrxn 0.42 0.15 110.0 XN VSS CKB} {
    mos nfet_01v8 $name $w $l 1 $cx 0 $s $d $g dn
}
tap psd 98.6 3.5 111.5 4.0
stub up VSS 111.2 3.75
foreach {net x} {OUTP 112.0 OUTM 112.6} { hop $x $net dn $net up $net }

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
    mos pfet_01v8 $name $w 0.35 1 $x 0 VDD $d $g dn
    set x [expr {$x + 2.5}]
}
rect nwell 113.8 -3.0 156.6 4.3
tap nsd 114.2 3.3 156.2 3.8
stub up VDD 155.9 3.55

set x 157.2
foreach net {CK1 CK2 RSTB RST OUTPB OUTMB UNDEC Q QB} {
    hop $x $net dn $net up $net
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
    mos nfet_01v8 $name $w 0.15 1 $x 0 $s $d $g dn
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
topdrop up INN $cx $cy

# Reach the bottom plate through the metal4 strip that the generator draws at
# its right edge, because via2 is not allowed under the top plate
topdrop up VSS [expr {$cx + $side/2 + 0.67}] [expr {$cy - $side/2 + 0.7}] 0.48

# Extend the ports to the cell edge, the analog ones to the left and the logic ones to the right
set left -10.0
foreach net {VDD VSS INP VREFA} { reach up $net [expr {$left + 0.3}] }
reach dn IBP [expr {$left + 0.3}]
foreach net {CLKC TOPRST} { reach dn $net [expr {$right - 0.3}] }
reach up OUT [expr {$right - 0.3}]

# Give both nets of each matched pair tracks of the same length
foreach {a b} {PXP PXN XP XN OUTP OUTM} {
    foreach ch {up dn} {
        if {![info exists span($ch,$a,$a)] || ![info exists span($ch,$b,$b)]} continue
        set both [concat $span($ch,$a,$a) $span($ch,$b,$b)]
        set span($ch,$a,$a) [list [tcl::mathfunc::min {*}$both] [tcl::mathfunc::max {*}$both]]
        set span($ch,$b,$b) $span($ch,$a,$a)
    }
}

# Lengthen the lighter track of two pairs to even out the loads that the
# layout leaves unequal
foreach {key length} {dn,OUTM,OUTM 13.0 up,XP,XP 5.5} {
    lset span($key) 1 [expr {[lindex $span($key) 1] + $length}]
}

# Draw the tracks
tracks

# Label the ports and the probed nets
foreach net {VDD VSS INP VREFA} { pin $net m3 [expr {$left + 0.3}] $track(up,$net) 1 }
pin IBP m3 [expr {$left + 0.3}] $track(dn,IBP) 1
foreach net {CLKC TOPRST} { pin $net m3 [expr {$right - 0.3}] $track(dn,$net) 1 }
pin OUT m3 [expr {$right - 0.3}] $track(up,OUT) 1
foreach net {INN PXP PXN OUTP OUTM TAIL PTAIL} {
    pin $net m3 [expr {[lindex $span(up,$net,$net) 0] + 0.1}] $track(up,$net)
}

# Write the views
select top cell
catch {cellname delete (UNNAMED)}
writeall force
gds write cayro_comparator.gds
quit -noprompt
