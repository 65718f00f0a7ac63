# cayro_tia layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

set out [file normalize build/layout]
file mkdir $out
cd $out
load cayro_tia -force

# Assign tracks in the upper channel (drains, sources and the top row) and
# in the lower one (gates of short devices and the lower pair row)
channel up 15.5 0.9 {IB TAIL D1 N1 PDB PDON TESTB TESTON RSTB rstp RSTON VREFA SENSE VDD
                     VOUT NZ FB SUM TESTR VSS SBIAS VISET ISET}
channel dn -15.5 -0.9 {SUM VREFA TAIL D1 N1 PDB PDON TESTB TESTON RSTB RSTON RSTSW TEST PD}

# Draw the PD, TEST and reset logic, p-devices in one well
set x 1.0
foreach {name w s d g} {
    MPDP 0.84 VDD PDB PD    MPBP 0.84 VDD PDON PDB  MTP 0.84 VDD TESTB TEST
    MTBP 0.84 VDD TESTON TESTB  MRPA 1.68 VDD rstp RSTSW  MRPB 1.68 rstp RSTB PD
    MRIP 1.68 VDD RSTON RSTB  MPU 1 VDD IB PDB} {
    mos pfet_01v8 $name $w 0.35 1 $x 0 $s $d $g dn
    set x [expr {$x + 2.5}]
}
rect nwell -0.6 -2.0 20.0 3.6
tap nsd -0.2 2.4 19.6 2.9
stub up VDD 19.45 2.65

set x 23.5
foreach {name w s d g} {
    MPDN 0.42 VSS PDB PD    MPBN 0.42 VSS PDON PDB  MTN 0.42 VSS TESTB TEST
    MTBN 0.42 VSS TESTON TESTB  MRNA 0.42 VSS RSTB RSTSW  MRNB 0.42 VSS RSTB PD
    MRIN 0.84 VSS RSTON RSTB} {
    mos nfet_01v8 $name $w 0.15 1 $x 0 $s $d $g dn
    set x [expr {$x + 2.5}]
}
foreach {net x} {PDB 20.8 TESTB 21.5 TESTON 22.2 RSTB 39.6 RSTON 40.2} { hop $x $net dn $net up $net }

# Draw the sensor and test switches, then the reset switch across Cf
set x 41.5
foreach name {MSNS1 MSNS2 MSNS3 MSNS4} {
    mos nfet_01v8 $name 5 0.15 1 $x 0 SENSE SUM TESTB dn
    set x [expr {$x + 2.0}]
}
foreach name {MTST1 MTST2} {
    mos nfet_01v8 $name 5 0.15 1 $x 0 TESTR SUM TESTON dn
    set x [expr {$x + 2.0}]
}
mos nfet_01v8 MRST 5 0.5 2 $x 0 SUM FB RSTON dn
tap psd 21.8 3.5 56.5 4.0
stub up VSS 55.6 3.75

# Draw the input pair, ABBA over BAAB with a dummy at each row end. The upper
# row leaves through the upper channel and the lower row through the lower one.
set pairx {62.97 69.055 76.785 84.515 92.245 98.33}
foreach {row cy dir pattern} {t 5.0 up {D A B B A D} b -5.0 dn {D B A A B D}} {
    foreach cx $pairx kind $pattern i {1 2 3 4 5 6} {
        set name XM${row}$i
        switch $kind {
            D { mos pfet_01v8_lvt $name 7.5 3 1 $cx $cy TAIL TAIL TAIL $dir $dir }
            A { mos pfet_01v8_lvt $name 7.5 3 2 $cx $cy TAIL D1 SUM $dir $dir }
            B { mos pfet_01v8_lvt $name 7.5 3 2 $cx $cy TAIL N1 VREFA $dir $dir }
        }
    }
}
rect nwell 59.4 -11.3 101.9 11.3
ring nsd 59.8 -10.9 101.5 10.9 0.5
ring psd 58.2 -12.5 103.1 12.5 0.5
stub up TAIL 101.25 8.0
stub up VSS 58.45 10.0
foreach {net x} {SUM 56.6 VREFA 57.1 TAIL 57.6} { hop $x $net dn $net up $net }
foreach {net x} {D1 103.7 N1 104.2} { hop $x $net dn $net up $net }

# Draw the mirror load, ABBA with a dummy at each end
set x 109.29
foreach {name s d g} {XMD1 VSS VSS VSS  XM3a VSS D1 D1  XM4a VSS N1 D1
                      XM4b N1 VSS D1  XM3b D1 VSS D1  XMD2 VSS VSS VSS} {
    mos nfet_01v8_lvt $name 6 8 1 $x 0 $s $d $g
    set x [expr {$x + 9.18}]
}
tap psd 104.8 4.2 159.8 4.7
stub up VSS 159.4 4.45

# Draw the bias mirror and the output source in one well on VDD
mos pfet_01v8 MB 4 2 1 163.47 0 VDD IB IB
mos pfet_01v8 MT 4 2 8 175.425 0 VDD TAIL IB
mos pfet_01v8 MOUTP 4 2 8 195.395 0 VDD VOUT IB
rect nwell 161.4 -3.0 205.5 4.3
tap nsd 161.8 3.3 205.1 3.8
stub up VDD 204.7 3.55

# Draw the output sink, the power-down pull-down, the VOUT clamp and the nulling resistor
mos nfet_01v8 MOUTN 6 1 10 214.1 0 VSS VOUT N1
mos nfet_01v8 MPN 1 1 1 222.6 0 VSS N1 PDON
mos nfet_01v8 MCL 2 0.15 1 225.0 0 VREFA VOUT PDON dn
hop 223.8 PDON dn PDON up PDON
gen res_xhigh_po_0p69 RZ 0 0 l 8 guard 0
select cell RZ
rotate 90
place RZ 233.0 0
stub up N1 228.0 0
stub up NZ 238.0 0
tap psd 206.5 4.2 240.0 4.7
stub up VSS 239.6 4.45

# Place Rf (F), Rset (S) and Rtest (T) in one row of 32 with two dummies at
# each end, F F S F F S F F S F F S F F S T and its mirror image
set rx 36.0
set ry 58.0
gen res_xhigh_po_1p41 RA $rx $ry l 33.82 nx 36 guard 1
proc rpos {i} { global rx; return [expr {$rx + ($i - 17.5)*1.89}] }
set ptop [expr {$ry + 17.91}]
set pbot [expr {$ry - 17.91}]

# Join adjacent pads on metal1
proc jump {y a b} { hbar m1 $y [rpos $a] [rpos $b] 0.5 }
foreach {a b} {0 1  34 35} { jump $ptop $a $b; jump $pbot $a $b }
foreach {a b} {2 3  5 6  8 9  11 12  14 15  17 18  20 21  23 24  26 27  29 30  32 33} {
    jump $ptop $a $b
}

# Skip each Rset segment of Rf on metal2 at the lower pads
foreach {a b} {3 5  6 8  9 11  12 14  15 20  21 23  24 26  27 29  30 32} {
    via1 [rpos $a] $pbot; via1 [rpos $b] $pbot
    hbar m2 $pbot [rpos $a] [rpos $b] 0.3
}

# Link the Rset segments on metal2 just outside the pads
proc slink {side a b} {
    global ry
    set sign [expr {$side eq "top" ? 1 : -1}]
    set y [expr {$ry + $sign*20.1}]
    foreach i [list $a $b] {
        vbar m1 [rpos $i] [expr {$ry + $sign*18.5}] [expr {$y + $sign*0.2}] 0.5
        via1 [rpos $i] $y
    }
    hbar m2 $y [rpos $a] [rpos $b] 0.3
}
foreach {a b} {4 7  10 13  16 19  22 25  28 31} { slink top $a $b }
foreach {a b} {7 10  13 16  19 22  25 28} { slink bot $a $b }

# Run the array's ends down to the upper channel
foreach {net i} {FB 2 VISET 4 SBIAS 17 TESTR 18 ISET 31 SUM 33 VSS 1 VSS 34} {
    set x [rpos $i]
    vbar m1 $x [expr {$ry - 18.5}] [expr {$ry - 21.7}] 0.5
    stub up $net $x [expr {$ry - 21.4}]
}

# Tie the dummies' tops to their grounded bottoms
foreach i {1 34} {
    via1 [rpos $i] $ptop
    vbar m2 [rpos $i] $ptop [expr {$ry - 21.4}] 0.3
}

# Place Cf with its top plate on SUM and its bottom plate on FB
set cfx 89.0
set cfy 53.5
gen cap_mim_m3_1 CF $cfx $cfy w 27.4 l 27.4
topdrop up SUM 86.0 $cfy

# Reach the bottom plate through the metal4 strip that the generator draws at
# its right edge, because via2 is not allowed under the top plate
topdrop up FB [expr {$cfx + 14.37}] [expr {$cfy - 13.0}] 0.48

# Place Cc as four 24.25 um units in a square, tops on NZ and bottoms on VOUT
set ccx {120.0 147.6}
set ccy {51.5 79.2}
# The left column is mirrored so that no top-plate strap crosses a
# bottom-plate strip.
set unit 0
foreach cx $ccx {
    foreach cy $ccy {
        set name CC[incr unit]
        gen cap_mim_m3_1 $name $cx $cy w 24.25 l 24.25
        if {$cx == [lindex $ccx 0]} {
            select cell $name
            sideways
            place $name $cx $cy
        }
    }
}
lassign $ccx c1 c2
lassign $ccy r1 r2
vbar m4 118.0 $r1 $r2 2.0
vbar m4 145.6 $r1 $r2 2.0
hbar m4 $r1 118.0 145.6 2.0
topdrop up NZ 118.0 $r1

# Join the bottom-plate strips around the top of the array
set s1 [expr {$c1 - 12.795}]
set s2 [expr {$c2 + 12.795}]
set over [expr {$r2 + 13.5}]
vbar m4 $s1 $r1 $over 0.48
vbar m4 $s2 $r1 $over 0.48
hbar m4 $over $s1 $s2 0.48
topdrop up VOUT $s1 $r1 0.48

# Extend the ports to the cell edge, SUM downward under the pair and VOUT to the right
set left -3.0
set right 242.0
set bottom -28.0
foreach net {IB VREFA SENSE VDD FB VSS SBIAS VISET ISET} { reach up $net [expr {$left + 0.3}] }
foreach net {PD TEST RSTSW} { reach dn $net [expr {$left + 0.3}] }
reach up VOUT [expr {$right - 0.3}]
vbar m2 78.43 $track(dn,SUM) $bottom 0.2
via2 78.43 $track(dn,SUM)
reach dn SUM 78.43

# Draw the tracks
tracks

# Label the ports and the probed nets
foreach net {IB VREFA SENSE VDD FB VSS SBIAS VISET ISET} { pin $net m3 [expr {$left + 0.3}] $track(up,$net) 1 }
foreach net {PD TEST RSTSW} { pin $net m3 [expr {$left + 0.3}] $track(dn,$net) 1 }
pin VOUT m3 [expr {$right - 0.3}] $track(up,VOUT) 1
pin SUM m2 78.43 [expr {$bottom + 0.2}] 1
foreach net {TAIL D1 N1 NZ TESTR} { pin $net m3 [expr {[lindex $span(up,$net,$net) 0] + 0.1}] $track(up,$net) }
pin rf10 m2 [expr {([rpos 15] + [rpos 20])/2}] $pbot
pin rs5 m2 [expr {([rpos 16] + [rpos 19])/2}] [expr {$ry + 20.1}]
pin rt1 m1 [expr {([rpos 17] + [rpos 18])/2}] $ptop

# Write the views
select top cell
catch {cellname delete (UNNAMED)}
writeall force
gds write cayro_tia.gds
quit -noprompt
