# cayro_capdac layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

set out [file normalize build/layout]
file mkdir $out
cd $out

# Start from an empty cell, not from the last run's view
file delete -force cayro_capdac.mag
load cayro_capdac -force

# Switch row, from the bottom: p-device sources and drains (C4), p-devices
# with an n-tap below them, gates of both logic rows (C3), n-devices with a
# p-tap above them, n-device sources and drains with the switch gates (C2),
# the bottom-plate switches, and their sources and drains (C1)
set rowP 6.5
set rowN 17.0
set rowS 25.0
channel C4 0.8 0.8 {VDD TB PMID PON NMID NON}
channel C3 9.8 0.8 {T TRK TB X Y}
channel C2 19.5 0.8 {VSS TB PON NON TRK TRKB}
channel C1 27.0 0.8 {BM VOUT REFP REFN}
set rowtop 29.8
set width 10.2

# One unit's switches and drivers: a thermometer or binary bit, in the
# schematic's names, with its switch width
proc slice {x0 unit} {
    global rowP rowN rowS
    lassign $unit bit input base sw
    if {$base eq "BM"} {
        set tb TB\[$bit\]; set pmid PMID\[$bit\]; set pon PON\[$bit\]
        set nmid NMID\[$bit\]; set non NON\[$bit\]; set node BM\[$bit\]; set tag M$bit
    } else {
        set tb LB\[$bit\]; set pmid PMIDL\[$bit\]; set pon PONL\[$bit\]
        set nmid NMIDL\[$bit\]; set non NONL\[$bit\]; set node BL\[$bit\]; set tag L$bit
    }
    set c [list [expr {$x0+0.75}] [expr {$x0+2.25}] [expr {$x0+3.75}] [expr {$x0+5.25}] [expr {$x0+6.75}]]
    set n [list [expr {$x0+1.5}] [expr {$x0+3.0}] [expr {$x0+4.5}] [expr {$x0+6.0}] [expr {$x0+7.5}]]
    foreach {name cx s d g} [list \
        PI [lindex $c 0] VDD [list TB $tb] [list T $input] \
        PPA [lindex $c 1] VDD [list PMID $pmid] TRK \
        PPB [lindex $c 2] [list PMID $pmid] [list PON $pon] [list TB $tb] \
        PNA [lindex $c 3] VDD [list NMID $nmid] TRK \
        PNB [lindex $c 4] [list NMID $nmid] [list NON $non] [list T $input]] {
        mos pfet_01v8 M$name$tag 0.42 0.35 1 $cx $rowP $s $d $g C3 C4
    }
    foreach {name cx d g} [list \
        NI [lindex $n 0] [list TB $tb] [list T $input] \
        NPA [lindex $n 1] [list PON $pon] TRK \
        NPB [lindex $n 2] [list PON $pon] [list TB $tb] \
        NNA [lindex $n 3] [list NON $non] TRK \
        NNB [lindex $n 4] [list NON $non] [list T $input]] {
        mos nfet_01v8 M$name$tag 0.42 0.15 1 $cx $rowN VSS $d $g C3 C2
    }
    foreach {name cx s g} [list \
        SV [lindex $c 0] VOUT TRK \
        SP [lindex $c 1] REFP [list PON $pon] \
        SN [lindex $c 2] REFN [list NON $non]] {
        mos nfet_01v8_lvt M$name$tag $sw 0.15 1 $cx $rowS $s [list BM $node] $g C2 C1
    }
    hop [expr {$x0+8.25}] $tb C2 TB C3 TB C4 TB
    hop [expr {$x0+8.75}] $pon C2 PON C4 PON
    hop [expr {$x0+9.25}] $non C2 NON C4 NON
    stub C4 VDD [expr {$x0+9.8}] [expr {$rowP-2.25}]
    stub C2 VSS [expr {$x0+9.8}] [expr {$rowN+1.5}]
    pin $input m3 [expr {$x0+0.75}] [set ::track(C3,T)] 1
    return $node
}

# TRACK and TOPRST buffers
set x0 3.0
set c [list [expr {$x0+0.75}] [expr {$x0+2.25}] [expr {$x0+3.75}] [expr {$x0+5.25}]]
set n [list [expr {$x0+1.5}] [expr {$x0+3.0}] [expr {$x0+4.5}] [expr {$x0+6.0}]]
foreach {name w cx d g} [list \
    MPtrk1 1 [lindex $c 0] {TB TRKB} {T TRACK} \
    MPtrk2 2 [lindex $c 1] {NMID TRK} {TB TRKB} \
    MPrst1 0.42 [lindex $c 2] {PMID RSTB} {X TOPRST} \
    MPrst2 0.42 [lindex $c 3] {PON RST} {Y RSTB}] {
    mos pfet_01v8 $name $w 0.35 1 $cx $rowP VDD $d $g C3 C4
}
foreach {name w cx d g} [list \
    MNtrk1 0.5 [lindex $n 0] {TRKB TRKB} {T TRACK} \
    MNtrk2 1 [lindex $n 1] {TRK TRK} {TB TRKB} \
    MNrst1 0.42 [lindex $n 2] {TB RSTB} {X TOPRST} \
    MNrst2 0.42 [lindex $n 3] {PON RST} {Y RSTB}] {
    mos nfet_01v8 $name $w 0.15 1 $cx $rowN VSS $d $g C3 C2
}
hop [expr {$x0+6.8}] TRKB C2 TRKB C3 TB C4 TB
hop [expr {$x0+7.3}] TRK C2 TRK C3 TRK C4 NMID
hop [expr {$x0+7.8}] RSTB C2 TB C3 Y C4 PMID
hop [expr {$x0+8.3}] RST C2 PON C4 PON
stub C4 VDD [expr {$x0+8.85}] [expr {$rowP-2.25}]
stub C2 VSS [expr {$x0+8.85}] [expr {$rowN+1.5}]
pin TRACK m3 [lindex $c 0] $track(C3,T) 1
pin TOPRST m3 [lindex $c 2] $track(C3,X) 1

# Terminating unit's switches, then the binary bits and the thermometer
# units in the order of the array's columns
set x0 12.0
mos nfet_01v8_lvt MStv 0.42 0.15 1 [expr {$x0+0.75}] $rowS VOUT {BM BT} TRK C2 C1
mos nfet_01v8_lvt MStn 0.42 0.15 1 [expr {$x0+2.25}] $rowS REFN {BM BT} TRKB C2 C1
set exit(BT) [expr {$x0+3.3}]
set x0 16.0
foreach {bit sw} {0 0.42 1 0.42 2 0.42 3 0.5 4 1} {
    set node [slice $x0 [list $bit L$bit BL $sw]]
    set exit($node) [expr {$x0+4.5}]
    set x0 [expr {$x0 + $width}]
}

# Thermometer units: the unit switched by code step k sits at row r, column
# 8 + i of the k-th entry {r i}, so that consecutive steps land far apart
# and every partial sum stays near the centre of the block. The block's top
# left slot stays empty for the TOP strip of its column.
set thermometer {
    {1 6} {0 4} {2 1} {3 3} {1 4} {1 2} {1 7} {2 4} {2 2} {0 0}
    {3 7} {1 5} {2 3} {1 0} {2 7} {3 4} {0 1} {3 6} {2 0} {0 6}
    {3 2} {2 6} {1 1} {1 3} {2 5} {0 5} {0 2} {3 1} {3 5} {0 3}
    {0 7}}
# Binary groups in columns 0 to 7 from the top row down (T the terminating unit)
set binary {
    {4 3 4 2 2 4 3 4}
    {3 4 1 4 4 0 4 3}
    {3 4 T 4 4 1 4 3}
    {4 3 4 2 2 4 3 4}}

foreach code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30} {
    lassign [lindex $thermometer $code] r i
    set cell([expr {8+$i}],$r) [list CM\[$code\] BM\[$code\]]
}
foreach r {3 2 1 0} line $binary {
    foreach c {0 1 2 3 4 5 6 7} g $line {
        if {$g eq "T"} {
            set cell($c,$r) {Cterm BT}
        } else {
            set cell($c,$r) [list CL$g\[[incr count($g)]\] BL\[$g\]]
        }
    }
}

# Thermometer slices follow the array's columns, bottom row first
set x0 [expr {16.0 + 5*$width}]
foreach c {8 9 10 11 12 13 14 15} {
    foreach r {0 1 2 3} {
        if {![info exists cell($c,$r)]} continue
        lassign $cell($c,$r) name node
        set bit [string trim [string range $node 2 end] {[]}]
        slice $x0 [list $bit T$bit BM 0.42]
        set exit($node) [expr {$x0+4.5}]
        set x0 [expr {$x0 + $width}]
    }
}
set rowend $x0

# Wells and taps along the row
rect nwell 2.6 3.7 $rowend 8.5
tap nsd 2.8 4.0 [expr {$rowend-0.2}] 4.5
tap psd 2.8 18.25 [expr {$rowend-0.2}] 18.75

# Array geometry: columns -1 to 17 and rows -1 to 4, the outer ring dummies.
# Column 16 holds TOP metal where a next column's top plates would be, so
# that the last thermometer column sees the same neighbours as the others.
set px 6.51
set xA 120.0
proc colx {c} { global xA px; return [expr {$xA + 2.655 + ($c+1)*$px}] }

# Each core unit's bottom plate leaves through a metal2 track of its own, one
# offset a row: beside a thermometer column, away from TOP, and under the
# strip of a binary column, where it shields the LSB node from the substrate
proc trackx {c r} {
    if {$c < 8} { return [expr {[colx $c] + 0.03 + 0.5*$r}] }
    return [expr {[colx $c] + 1.55 + 0.5*$r}]
}
set taken {}
foreach key [array names cell] {
    lassign [split $key ,] c r
    set node [lindex $cell($key) 1]
    lappend points($node) [trackx $c $r]
    lappend taken [trackx $c $r]
}

# Each slice's bottom plate leaves upward where no array track comes down
foreach node [array names exit] {
    set best 0; set bestx 0
    set window [expr {$node eq "BT" ? 0.6 : 4.8}]
    for {set x [expr {$exit($node)}]} {$x <= $exit($node) + $window} {set x [expr {$x + 0.1}]} {
        set d 99
        foreach t $taken { set d [expr {min($d, abs($x - $t))}] }
        if {$d > $best} { set best $d; set bestx $x }
    }
    set exit($node) $bestx
    lappend points($node) $bestx
}

# Assign the fan-in tracks left edge first; nets whose spans do not overlap share one
set nets [lsort -real -index 1 [lmap node [array names points] {
    list $node [tcl::mathfunc::min {*}$points($node)]
}]]
set ends {}
foreach item $nets {
    set node [lindex $item 0]
    set lo [tcl::mathfunc::min {*}$points($node)]
    set hi [tcl::mathfunc::max {*}$points($node)]
    set level -1
    for {set i 0} {$i < [llength $ends]} {incr i} {
        if {[lindex $ends $i] < $lo - 0.8} { set level $i; break }
    }
    if {$level < 0} {
        lappend ends $hi
        set level [expr {[llength $ends] - 1}]
    } else {
        lset ends $level $hi
    }
    set fany($node) [expr {$rowtop + 1.0 + 0.8*$level}]
    hbar m3 $fany($node) [expr {$lo - 0.25}] [expr {$hi + 0.25}] 0.5
    set xs [lsort -real $points($node)]
    foreach x $xs { via2 $x $fany($node) }
    # Merge the pads of neighbouring tracks of one net
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.7} { hbar m2 $fany($node) $a $b 0.45 }
    }
}
# The reset's RST track runs left of the array at its bottom; it stays beyond
# Magic's 8 um coupling halo from the fan-in, whose tracks follow VOUT while
# tracking, so that the TOPRST edge does not kick the sampled input
set yA [expr {$rowtop + 1.0 + 0.8*[llength $ends] + 9.0}]

# Bring each slice's bottom plate up from its C1 segment
foreach node [array names exit] {
    reach C1 [list BM $node] $exit($node)
    via2 $exit($node) $track(C1,BM)
    vbar m2 $exit($node) $track(C1,BM) $fany($node) 0.2
}

# Row centres, with room below the core for the LSB node's exit and a row
# above it that stands for a next row under the TOP bar
set rowy(-1) [expr {$yA + 1.925}]
set rowy(0) [expr {$rowy(-1) + 3.85 + 2.6}]
foreach r {1 2 3} { set rowy($r) [expr {$rowy(0) + 5.05*$r}] }
set rowy(4) [expr {$rowy(3) + 2*5.05 + 0.8}]
set ybottom [expr {$rowy(0) - 3.225}]
set ytop [expr {$rowy(3) + 5.05}]
set ybar [expr {$ytop + 2.565}]

# Place the units. Binary units are mirrored so that their bottom-plate
# strips face away from the thermometer block and the binary nets stay clear
# of TOP, whose share on a binary net weighs 32 times its share on LSBN.
for {set c -1} {$c <= 17} {incr c} {
    for {set r -1} {$r <= 4} {incr r} {
        if {($c == 16 && $r >= 0) || ($c == 8 && $r == 3)} continue
        set cx [colx $c]
        set cy $rowy($r)
        if {![info exists cell($c,$r)]} {
            set name D[expr {$c+1}]_[expr {$r+1}]
            gen cap_mim_m3_1 $name $cx $cy w 3.45 l 3.45
            # Short the dummy's plates; the ring ties them to VSS
            rect m4 [expr {$cx-2.26}] [expr {$cy-1.53}] [expr {$cx+2.635}] [expr {$cy+1.53}]
            continue
        }
        lassign $cell($c,$r) name node
        gen cap_mim_m3_1 $name $cx $cy w 3.45 l 3.45
        set tx [trackx $c $r]
        if {$c < 8} {
            select cell $name
            sideways
            place $name $cx $cy
            set vx [expr {$cx - 1.55}]
        } else {
            set vx [expr {$cx + 1.55}]
        }
        via2 $vx $cy
        if {abs($tx - $vx) > 0.01} { hbar m2 $cy $vx $tx 0.2 }
        vbar m2 $tx $cy $fany($node) 0.2
        pin $node m3 $vx $cy
    }
}

# Join the dummies' bottom plates around the ring on metal3, open above
# column 16 where TOP leaves
for {set c -1} {$c < 17} {incr c} {
    hbar m3 $rowy(-1) [expr {[colx $c] + 2.6}] [expr {[colx [expr {$c+1}]] - 2.6}] 1.0
    if {$c != 15 && $c != 16} {
        hbar m3 $rowy(4) [expr {[colx $c] + 2.6}] [expr {[colx [expr {$c+1}]] - 2.6}] 1.0
    }
}
foreach c {-1 17} {
    for {set r -1} {$r < 4} {incr r} {
        vbar m3 [colx $c] [expr {$rowy($r) + 1.9}] [expr {$rowy([expr {$r+1}]) - 1.9}] 1.0
    }
}

# TOP: a metal4 strip over each thermometer column, reaching below the bottom
# row about as far as a gap between rows, joined by a bar one row above the
# top row.
# TOP leaves past column 16, runs round the top of the array, clear of the
# binary block, and down its left side to the bridge and the reset.
set ylow [expr {$rowy(0) - 1.925 - 1.5}]
foreach c {8 9 10 11 12 13 14 15} {
    vbar m4 [expr {[colx $c] - 0.3}] $ylow $ybar 1.2
}
set xg [expr {[colx 16] - 0.3}]
vbar m4 $xg $ylow $ybar 1.2
foreach r {0 1 2 3} {
    rect m4 [expr {[colx 16] - 2.26}] [expr {$rowy($r) - 1.53}] [expr {[colx 16] + 0.8}] [expr {$rowy($r) + 1.53}]
}

# Metal3 plates and bottom-plate strips on VSS, with TOP metal where top
# plates would be, stand for a next column and a next row below the bar.
# The plates are tied into the ring.
foreach r {0 1 2 3} {
    rect m3 [expr {[colx 16] - 2.655}] [expr {$rowy($r) - 1.925}] [expr {[colx 16] + 2.655}] [expr {$rowy($r) + 1.925}]
    hbar m3 $rowy($r) [expr {[colx 16] + 2.6}] [expr {[colx 17] - 2.6}] 1.0
}
for {set c 8} {$c <= 16} {incr c} {
    rect m4 [expr {[colx $c] - 2.26}] [expr {$ytop - 1.53}] [expr {[colx $c] + 0.8}] [expr {$ytop + 1.53}]
    rect m4 [expr {[colx $c] + 2.155}] [expr {$ytop - 1.865}] [expr {[colx $c] + 2.635}] [expr {$ytop + 1.865}]
    via3 [expr {[colx $c] + 2.395}] $ytop
    rect m3 [expr {[colx $c] - 2.655}] [expr {$ytop - 1.925}] [expr {[colx $c] + 2.655}] [expr {$ytop + 1.925}]
    hbar m3 $ytop [expr {[colx $c] + 2.6}] [expr {[colx [expr {$c+1}]] - ($c == 16 ? 0 : 2.6)}] 1.0
}
hbar m4 $ybar [expr {[colx 8] - 0.9}] [expr {$xg + 0.6}] 0.8
set yloop [expr {$rowy(4) + 1.925 + 1.5}]
set xexit [expr {[colx 16] + 3.25}]
hbar m4 $ybar $xg [expr {$xexit + 0.5}] 0.8
vbar m4 $xexit $ybar $yloop 1.0
set xT [expr {$xA - 9.0}]
hbar m4 $yloop [expr {$xT - 0.5}] [expr {$xexit + 0.5}] 1.0

# LSB node: a metal4 strip over each binary column, joined over the third
# row on metal5, where the plates below shield it and the dummies are far.
# Each via4 sits on the strip between rows, clear of the top plate's contacts.
set yvia [expr {$rowy(1) + 2.525}]
foreach c {0 1 2 3 4 5 6 7} {
    set vx [expr {[colx $c] + 0.78}]
    vbar m4 $vx [expr {$rowy(0) - 1.53}] [expr {$rowy(3) + 1.53}] 2.2
    rect via4 [expr {$vx-0.59}] [expr {$yvia-0.59}] [expr {$vx+0.59}] [expr {$yvia+0.59}]
    vbar m5 $vx [expr {$yvia - 0.8}] $rowy(2) 1.6
}
hbar m5 $rowy(2) [expr {[colx 0] + 0.78 - 0.8}] [expr {[colx 7] + 0.78 + 0.8}] 1.6

# Bridge beside the array, mirrored so that its bottom-plate strip faces the
# TOP line and its top plate the LSB node's exit
set xb [expr {$xA - 1.5 - 2.72}]
gen cap_mim_m3_1 Cbridge $xb $rowy(0) w 3.55 l 3.45
select cell Cbridge
sideways
place Cbridge $xb $rowy(0)
select cell Cbridge
lassign [box values] bx1 by1 bx2 by2
set bleft [expr {$bx1/200.0}]
hbar m4 $rowy(0) $xT [expr {$bleft + 0.5}] 0.8

# The LSB node leaves column 0 through the gap below the core, to the
# bridge's top plate and the reset
set xL [expr {$xA - 3.5}]
vbar m4 [expr {[colx 0] + 0.78}] $ybottom [expr {$rowy(0) - 1.5}] 1.2
hbar m4 $ybottom [expr {$xL - 0.4}] [expr {[colx 0] + 1.38}] 0.8
vbar m4 $xL [expr {$ybottom - 0.8}] [expr {$rowy(0) + 0.5}] 0.8

# Top-plate resets below the bridge, each drain straight under its node
set yR [expr {$ybottom - 2.8}]
channel RU [expr {$yR + 1.2}] 0.8 {VREFA DR}
channel RD [expr {$yR - 2.9}] 0.8 {VSS RST}
mos nfet_01v8 MRtop 0.42 0.3 1 [expr {$xT - 0.295}] $yR VREFA {DR TOP} RST RD RU
mos nfet_01v8 MRlsb 0.42 0.3 1 [expr {$xL - 0.295}] $yR VREFA {DR LSBN} RST RD RU
via3 $xT $track(RU,DR)
via3 $xL $track(RU,DR)
vbar m4 $xT $track(RU,DR) $yloop 0.8
tap psd [expr {$xT - 1.2}] [expr {$yR - 3.9}] [expr {$xL + 0.6}] [expr {$yR - 3.4}]
stub RD VSS [expr {$xL + 0.3}] [expr {$yR - 3.65}]
# VSS enters the corner dummy's plate from the side, as the ring does
reach RD VSS [expr {$xA - 1.6}]
vbar m3 [expr {$xA - 1.6}] $track(RD,VSS) [expr {$rowy(-1) + 0.5}] 0.5
hbar m3 $rowy(-1) [expr {$xA - 1.85}] [expr {$xA + 0.3}] 1.0
reach RU VREFA [expr {$xT - 2.0}]

# Carry VSS and RST up the left edge to the resets
hop 0.6 VSS C2 VSS RD VSS
hop 1.2 RST C2 PON RD RST

# Draw the tracks
tracks

# Label the ports and the probed nets
pin VDD m3 [lindex $span(C4,VDD,VDD) 0] $track(C4,VDD) 1
pin VSS m3 0.6 $track(C2,VSS) 1
foreach net {VOUT REFP REFN} {
    pin $net m3 [lindex $span(C1,$net,$net) 1] $track(C1,$net) 1
}
pin VREFA m3 [expr {$xT - 2.0}] $track(RU,VREFA) 1
pin TOP m4 [expr {$xg}] $ybar 1
pin LSBN m4 [expr {$xL + 1.0}] $ybottom
pin RST m3 1.2 $track(RD,RST)
pin TRK m3 [lindex $span(C2,TRK,TRK) 1] $track(C2,TRK)
pin TRKB m3 [lindex $span(C2,TRKB,TRKB) 1] $track(C2,TRKB)
pin BT m3 $exit(BT) $fany(BT)

# Write the views
select top cell
catch {cellname delete (UNNAMED)}
writeall force
gds write cayro_capdac.gds
quit -noprompt
