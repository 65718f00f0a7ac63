# cayro_comparator layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

set out [file normalize build/layout]
file mkdir $out
cd $out

# Start from an empty cell, not from the last run's view
file delete -force cayro_comparator.mag
load cayro_comparator -force

# Place a device on each side of the vertical axis x = 0, the left one the
# mirror image of the right. Nets are given from the axis outward for one
# finger (inner outer) and as the strips' nets for an even finger count.
proc twin {device name w l nf x y right left gright gleft {gch up} {sdch up}} {
    if {$nf % 2} {
        lassign $right rin rout
        lassign $left lin lout
        mos $device ${name}R $w $l $nf $x $y $rin $rout $gright $gch $sdch
        mos $device ${name}L $w $l $nf [expr {-$x}] $y $lout $lin $gleft $gch $sdch
    } else {
        mos $device ${name}R $w $l $nf $x $y {*}$right $gright $gch $sdch
        mos $device ${name}L $w $l $nf [expr {-$x}] $y {*}$left $gleft $gch $sdch
    }
}

# Preamplifier channels above (upper pair row, loads, bias) and below the
# pair (lower pair row). The lower channel is the upper one turned through
# half a turn with INP and INN, and PXP and PXN, swapped.
channel up 10.9 0.9 {INP NTAIL INN VSS PXN PXP VDD NB IBP VREFA}
channel dn -10.9 -0.9 {INN NTAIL INP VSS PXP PXN}

# Latch channels: strips and long gates above the latch row, the short gates
# and the logic's n-strips below it, the logic gates between the n and p
# logic rows, and the p-strips at the bottom. A role holds the left net of a
# matched pair left of the axis and the right net right of it.
set rowA -28.8
set rowB -43.0
set rowC -53.0
channel lu [expr {$rowA + 4.4}] 0.9 {VSS TSRC TAIL X PX NB O - G VDD}
channel ld [expr {$rowA - 3.3}] -0.8 {CK VSS M B Q QB UNDEC CK1 RSTB RST OUT L1 L2}
channel g [expr {$rowB - 1.3}] -0.8 {O M B Q QB CLKC CK1 RSTB UNDEC TOPRST}
channel pd [expr {$rowC - 2.2}] -0.8 {VDD M B Q QB UNDEC CK1 CK RSTB RST OUT}
set bottom [expr {$track(pd,OUT) - 0.8}]

# Draw the preamplifier pair, 6 um fingers, ABBA over BAAB with a dummy at
# each row end, inside a substrate ring
set pairx {-22.18 -14.595 -4.865 4.865 14.595 22.18}
foreach {row cy dir pattern} {t 5.0 up {D A B B A D} b -5.0 dn {D B A A B D}} {
    foreach cx $pairx kind $pattern i {1 2 3 4 5 6} {
        set name XM${row}$i
        switch $kind {
            D { mos nfet_01v8_lvt $name 6 4 1 $cx $cy NTAIL NTAIL NTAIL $dir $dir }
            A { mos nfet_01v8_lvt $name 6 4 2 $cx $cy NTAIL PXP INP $dir $dir }
            B { mos nfet_01v8_lvt $name 6 4 2 $cx $cy NTAIL PXN INN $dir $dir }
        }
    }
}
ring psd -26.2 -9.9 26.2 9.9 0.5
stub up VSS 24.9 9.65
stub dn VSS -24.9 -9.65

# Join the channels on both sides of the pair, each column the half-turn
# image of the one across
hop -27.0 INP dn INP up INP
hop 27.0 INN dn INN up INN
hop -27.6 NTAIL dn NTAIL up NTAIL
hop 27.6 NTAIL dn NTAIL up NTAIL
hop -28.2 VSS up VSS dn VSS lu VSS ld VSS
hop 28.2 VSS up VSS dn VSS lu VSS
hop -28.8 PXN up PXN dn PXN lu PX
hop 28.8 PXP up PXP dn PXP lu PX
hop -29.4 NB up NB lu NB
hop 29.4 NB up NB lu NB
hop -30.0 VDD up VDD lu VDD pd VDD

# Draw the latch row: the tail switch and the tail source each split in two
# about the axis, the input pair, the cross-coupled pairs and the resets
twin nfet_01v8 Mtail 0.5 0.15 1 0.85 $rowA {TAIL TSRC} {TAIL TSRC} CK CK ld lu
twin nfet_01v8 Mtcs 4 1 4 4.47 $rowA {VSS TSRC} {VSS TSRC} NB NB lu lu
twin nfet_01v8 Mln 3 1 2 9.19 $rowA {TAIL {X XN}} {TAIL {X XP}} {PX PXP} {PX PXN} lu lu
twin nfet_01v8 Mcn 1 2 1 12.775 $rowA {{X XN} {O OUTP}} {{X XP} {O OUTM}} {G OUTM} {G OUTP} lu lu
twin pfet_01v8 Mcp 1 2 1 19.07 $rowA {{O OUTP} VDD} {{O OUTM} VDD} {G OUTM} {G OUTP} lu lu
twin pfet_01v8 Mrx 0.42 0.15 1 21.945 $rowA {{X XN} VDD} {{X XP} VDD} CK CK ld lu
twin pfet_01v8 Mro 0.42 0.15 1 23.895 $rowA {{O OUTP} VDD} {{O OUTM} VDD} CK CK ld lu
rect nwell -24.9 [expr {$rowA - 2.5}] -17.2 [expr {$rowA + 3.9}]
rect nwell 17.2 [expr {$rowA - 2.5}] 24.9 [expr {$rowA + 3.9}]
tap nsd -24.5 [expr {$rowA + 3.0}] -17.6 [expr {$rowA + 3.5}]
tap nsd 17.6 [expr {$rowA + 3.0}] 24.5 [expr {$rowA + 3.5}]
tap psd -14.4 [expr {$rowA + 3.0}] 14.4 [expr {$rowA + 3.5}]
foreach side {-1 1} {
    stub lu VDD [expr {$side*24.3}] [expr {$rowA + 3.25}]
    stub lu VSS [expr {$side*13.45}] [expr {$rowA + 3.25}]
}

# Cross OUTM and OUTP over the axis between their own strips and the other
# side's gates, one on metal2 and one on metal4
set yo $track(lu,O)
set yg $track(lu,G)
set ym [expr {($yo + $yg)/2}]
via2 -1.0 $yo
vbar m2 -1.0 $yo $ym 0.2
hbar m2 $ym -1.1 1.1 0.2
vbar m2 1.0 $ym $yg 0.2
via2 1.0 $yg
reach lu {O OUTM} -1.0
reach lu {G OUTM} 1.0
via3 1.0 $yo
vbar m4 1.0 $yo $ym 0.4
hbar m4 $ym -1.2 1.2 0.4
vbar m4 -1.0 $ym $yg 0.4
via3 -1.0 $yg
reach lu {O OUTP} 1.0
reach lu {G OUTP} -1.0

# Take the latch outputs down to the output buffers
hop -16.4 OUTM lu O g O
hop 16.4 OUTP lu O g O

# Draw the logic, one column a gate input with the n-device above the p-device:
# the output buffers at the row ends under OUTM's and OUTP's columns, the clock
# buffer and UNDEC on the axis, and the NAND latch, the reset buffers and the
# output driver between them. OUTM and OUTP then reach only their own buffers
# and pass none of the gates that switch at the strobe.
proc logic {x g ns nd ps pd name {wn 0.42} {wp 0.42}} {
    global rowB rowC
    mos nfet_01v8 MN$name $wn 0.15 1 $x $rowB $ns $nd $g g ld
    mos pfet_01v8 MP$name $wp 0.35 1 $x $rowC $ps $pd $g g pd
}
logic -15.3 {O OUTM} VSS {M OMI} VDD {M OMI} bm
logic -13.6 {M OMI} VSS {B OUTPB} VDD {B OUTPB} bm2
logic -11.9 QB VSS OUT VDD OUT o 0.5 1
logic -10.2 RSTB VSS RST VDD RST r2
logic -8.5 TOPRST VSS RSTB VDD RSTB r1
logic -6.8 QB VSS {L1 QN1} VDD Q q2
logic -5.1 {B OUTPB} {L1 QN1} Q VDD Q q1
logic -3.4 {B OUTPB} {L2 UN2} {L1 UN1} VDD UNDEC u2
logic -1.7 CLKC VSS CK1 VDD CK1 c1
logic 0 CK1 VSS CK VDD CK c2 0.5 1
logic 1.7 CLKC {L1 UN1} UNDEC VDD UNDEC u1
logic 3.4 {B OUTMB} {L2 UN2} VSS UNDEC VDD u3
logic 5.1 {B OUTMB} {L1 QBN1} QB VDD QB b0
logic 6.8 Q {L2 QBN2} {L1 QBN1} VDD QB b1
logic 8.5 RSTB {L1 QBN3} {L2 QBN2} VDD QB b2
logic 10.2 UNDEC VSS {L1 QBN3} VDD QB b3
logic 13.6 {M OPI} {B OUTMB} VSS {B OUTMB} VDD bp2
logic 15.3 {O OUTP} {M OPI} VSS {M OPI} VDD bp

# Join each gate output's strips and its loads' gates
foreach {x net} {-7.65 RSTB -5.95 Q -0.85 CK1 2.55 UNDEC 5.95 QB} {
    hop $x $net ld $net g $net pd $net
}
foreach {x role net} {-14.45 M OMI -12.75 B OUTPB 12.75 B OUTMB 14.45 M OPI} {
    hop $x $net ld $role g $role pd $role
}
hop 0.85 CK ld CK pd CK
hop -9.35 RST ld RST pd RST
hop -11.05 OUT ld OUT pd OUT

# Wells and taps of the logic rows
rect nwell -17.0 [expr {$rowC - 2.0}] 17.0 [expr {$rowC + 1.4}]
tap nsd -16.6 [expr {$rowC - 1.6}] 16.6 [expr {$rowC - 1.1}]
tap psd -18.0 [expr {$rowB + 1.0}] 18.0 [expr {$rowB + 1.5}]
foreach side {-1 1} {
    stub pd VDD [expr {$side*16.3}] [expr {$rowC - 1.35}]
    stub ld VSS [expr {$side*17.6}] [expr {$rowB + 1.25}]
}

# Draw the bias and the INN reset switch above the upper channel, the reset
# switch's gate on a track of its own above them
set rowT 23.5
channel bc [expr {$rowT + 4.6}] 0.9 {RST}
mos pfet_01v8 Mpb 4 2 1 -21.0 $rowT VDD NB IBP
rect nwell -23.2 [expr {$rowT - 3.0}] -18.8 [expr {$rowT + 3.9}]
tap nsd -22.8 [expr {$rowT + 3.0}] -19.0 [expr {$rowT + 3.5}]
stub up VDD -19.25 [expr {$rowT + 3.25}]
mos nfet_01v8 Mnd 4 1 1 -16.5 $rowT VSS NB NB
mos nfet_01v8 Mnt 4 1 4 -11.5 $rowT VSS NTAIL NB
tap psd -17.5 [expr {$rowT + 3.0}] -8.5 [expr {$rowT + 3.5}]
stub up VSS -8.8 [expr {$rowT + 3.25}]
mos nfet_01v8 Mrinn 0.42 0.3 1 -26.0 $rowT VREFA INN RST bc up
hop -30.6 RST ld RST bc RST

# Place RLP (P) and RLN (N) as eight series segments each, interdigitated in
# one row of 18 with a dummy at each end: D P N N P P N N P P N N P P N N P D
set rx 11.9
set half 16.25
set ry [expr {$track(up,VREFA) + 1.0 + $half + 4.79}]
gen res_xhigh_po_1p41 RA $rx $ry l [expr {2*$half}] nx 18 guard 1
proc rpos {i} { global rx; return [expr {$rx + ($i - 8.5)*1.89}] }
set ptop [expr {$ry + $half + 1.0}]
set pbot [expr {$ry - $half - 1.0}]

# Join adjacent pads on metal1 and skip over a neighbour pair on metal2
proc jump {y a b} { hbar m1 $y [rpos $a] [rpos $b] 0.5 }
proc skip {y a b} {
    via1 [rpos $a] $y; via1 [rpos $b] $y
    hbar m2 $y [rpos $a] [rpos $b] 0.3
}
foreach {a b} {2 3  6 7  10 11  14 15} { jump $ptop $a $b }
foreach {a b} {1 4  5 8  9 12  13 16} { skip $ptop $a $b }
foreach {a b} {4 5  8 9  12 13} { jump $pbot $a $b }
foreach {a b} {3 6  7 10  11 14} { skip $pbot $a $b }

# Run the loads' ends and the dummies down to the upper channel
foreach {net i} {VSS 0 VDD 1 VDD 2 PXN 15 PXP 16 VSS 17} {
    set x [rpos $i]
    vbar m1 $x [expr {$ry - $half - 1.59}] [expr {$ry - $half - 4.79}] 0.5
    stub up $net $x [expr {$ry - $half - 4.49}]
}

# Tie the dummies' tops to their grounded bottoms
foreach i {0 17} {
    via1 [rpos $i] $ptop
    vbar m2 [rpos $i] $ptop [expr {$ry - $half - 4.49}] 0.3
}

# Place Cinn left of the loads and above the bias, beside the pair and clear
# of it, with its top plate on INN and its bottom plate on VSS
set cx -18.5
set cy 41.0
set side 20.93
gen cap_mim_m3_1 CINN $cx $cy w $side l $side
topdrop up INN $cx $cy

# Reach the bottom plate through the metal4 strip that the generator draws at
# its right edge, because via2 is not allowed under the top plate
topdrop up VSS [expr {$cx + $side/2 + 0.67}] [expr {$cy - $side/2 + 0.7}] 0.48

# Extend the ports to the cell edge, the analog ones to the left and the logic ones to the right
set left -31.5
set right 30.0
foreach net {VDD VSS INP VREFA IBP} { reach up $net [expr {$left + 0.3}] }
foreach net {CLKC TOPRST} { reach g $net [expr {$right - 0.3}] }
reach pd OUT [expr {$right - 0.3}]

# Run PXP and PXN across the whole pair in both channels
foreach ch {up dn} {
    foreach net {PXP PXN} { set span($ch,$net,$net) {-28.8 28.8} }
}
lset span(up,VDD,VDD) 1 28.8

# Give every latch and logic track that is not one of a matched pair a span
# symmetric about the axis, so that both sides see the same neighbours
foreach key [array names span] {
    lassign [split $key ,] ch role net
    if {$ch ni {lu ld g pd} || $role ne $net} continue
    lassign $span($key) a b
    set m [expr {max(abs($a), abs($b))}]
    set span($key) [list [expr {-$m}] $m]
}

# Draw the tracks
tracks

# Label the ports and the probed nets
foreach net {VDD VSS INP VREFA IBP} { pin $net m3 [expr {$left + 0.3}] $track(up,$net) 1 }
foreach net {CLKC TOPRST} { pin $net m3 [expr {$right - 0.3}] $track(g,$net) 1 }
pin OUT m3 [expr {$right - 0.3}] $track(pd,OUT) 1
foreach net {INN PXP PXN NTAIL NB} { pin $net m3 [expr {[lindex $span(up,$net,$net) 0] + 0.1}] $track(up,$net) }
pin XP m3 -10.0 $track(lu,X)
pin XN m3 10.0 $track(lu,X)
pin OUTM m3 -16.4 $track(lu,O)
pin OUTP m3 16.4 $track(lu,O)
foreach net {TAIL CK} { pin $net m3 0.0 $track([expr {$net eq "CK" ? "ld" : "lu"}],$net) }

# Write the views
select top cell
catch {cellname delete (UNNAMED)}
writeall force
gds write cayro_comparator.gds
quit -noprompt
