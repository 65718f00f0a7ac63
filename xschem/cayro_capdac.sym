v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 900 100 900 {}
L 4 -100 -20 -100 900 {}
L 4 100 -20 100 900 {}
T {@symname} -90 -40 0 0 0.3 0.3 {}
T {@name} 100 -40 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=TRACK dir=in}
L 4 -120 40 -100 40 {}
T {TRACK} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=TOPRST dir=in}
L 4 -120 60 -100 60 {}
T {TOPRST} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VOUT dir=inout}
L 4 -120 80 -100 80 {}
T {VOUT} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=REFP dir=inout}
L 4 -120 100 -100 100 {}
T {REFP} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=REFN dir=inout}
L 4 -120 120 -100 120 {}
T {REFN} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=VREFA dir=inout}
L 4 -120 140 -100 140 {}
T {VREFA} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=TOP dir=inout}
L 4 -120 160 -100 160 {}
T {TOP} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=T30 dir=in}
L 4 -120 180 -100 180 {}
T {T30} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=T29 dir=in}
L 4 -120 200 -100 200 {}
T {T29} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=T28 dir=in}
L 4 -120 220 -100 220 {}
T {T28} -95 214 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=T27 dir=in}
L 4 -120 240 -100 240 {}
T {T27} -95 234 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=T26 dir=in}
L 4 -120 260 -100 260 {}
T {T26} -95 254 0 0 0.15 0.15 {}
B 5 -122.5 277.5 -117.5 282.5 {name=T25 dir=in}
L 4 -120 280 -100 280 {}
T {T25} -95 274 0 0 0.15 0.15 {}
B 5 -122.5 297.5 -117.5 302.5 {name=T24 dir=in}
L 4 -120 300 -100 300 {}
T {T24} -95 294 0 0 0.15 0.15 {}
B 5 -122.5 317.5 -117.5 322.5 {name=T23 dir=in}
L 4 -120 320 -100 320 {}
T {T23} -95 314 0 0 0.15 0.15 {}
B 5 -122.5 337.5 -117.5 342.5 {name=T22 dir=in}
L 4 -120 340 -100 340 {}
T {T22} -95 334 0 0 0.15 0.15 {}
B 5 -122.5 357.5 -117.5 362.5 {name=T21 dir=in}
L 4 -120 360 -100 360 {}
T {T21} -95 354 0 0 0.15 0.15 {}
B 5 -122.5 377.5 -117.5 382.5 {name=T20 dir=in}
L 4 -120 380 -100 380 {}
T {T20} -95 374 0 0 0.15 0.15 {}
B 5 -122.5 397.5 -117.5 402.5 {name=T19 dir=in}
L 4 -120 400 -100 400 {}
T {T19} -95 394 0 0 0.15 0.15 {}
B 5 -122.5 417.5 -117.5 422.5 {name=T18 dir=in}
L 4 -120 420 -100 420 {}
T {T18} -95 414 0 0 0.15 0.15 {}
B 5 -122.5 437.5 -117.5 442.5 {name=T17 dir=in}
L 4 -120 440 -100 440 {}
T {T17} -95 434 0 0 0.15 0.15 {}
B 5 -122.5 457.5 -117.5 462.5 {name=T16 dir=in}
L 4 -120 460 -100 460 {}
T {T16} -95 454 0 0 0.15 0.15 {}
B 5 -122.5 477.5 -117.5 482.5 {name=T15 dir=in}
L 4 -120 480 -100 480 {}
T {T15} -95 474 0 0 0.15 0.15 {}
B 5 -122.5 497.5 -117.5 502.5 {name=T14 dir=in}
L 4 -120 500 -100 500 {}
T {T14} -95 494 0 0 0.15 0.15 {}
B 5 -122.5 517.5 -117.5 522.5 {name=T13 dir=in}
L 4 -120 520 -100 520 {}
T {T13} -95 514 0 0 0.15 0.15 {}
B 5 -122.5 537.5 -117.5 542.5 {name=T12 dir=in}
L 4 -120 540 -100 540 {}
T {T12} -95 534 0 0 0.15 0.15 {}
B 5 -122.5 557.5 -117.5 562.5 {name=T11 dir=in}
L 4 -120 560 -100 560 {}
T {T11} -95 554 0 0 0.15 0.15 {}
B 5 -122.5 577.5 -117.5 582.5 {name=T10 dir=in}
L 4 -120 580 -100 580 {}
T {T10} -95 574 0 0 0.15 0.15 {}
B 5 -122.5 597.5 -117.5 602.5 {name=T9 dir=in}
L 4 -120 600 -100 600 {}
T {T9} -95 594 0 0 0.15 0.15 {}
B 5 -122.5 617.5 -117.5 622.5 {name=T8 dir=in}
L 4 -120 620 -100 620 {}
T {T8} -95 614 0 0 0.15 0.15 {}
B 5 -122.5 637.5 -117.5 642.5 {name=T7 dir=in}
L 4 -120 640 -100 640 {}
T {T7} -95 634 0 0 0.15 0.15 {}
B 5 -122.5 657.5 -117.5 662.5 {name=T6 dir=in}
L 4 -120 660 -100 660 {}
T {T6} -95 654 0 0 0.15 0.15 {}
B 5 -122.5 677.5 -117.5 682.5 {name=T5 dir=in}
L 4 -120 680 -100 680 {}
T {T5} -95 674 0 0 0.15 0.15 {}
B 5 -122.5 697.5 -117.5 702.5 {name=T4 dir=in}
L 4 -120 700 -100 700 {}
T {T4} -95 694 0 0 0.15 0.15 {}
B 5 -122.5 717.5 -117.5 722.5 {name=T3 dir=in}
L 4 -120 720 -100 720 {}
T {T3} -95 714 0 0 0.15 0.15 {}
B 5 -122.5 737.5 -117.5 742.5 {name=T2 dir=in}
L 4 -120 740 -100 740 {}
T {T2} -95 734 0 0 0.15 0.15 {}
B 5 -122.5 757.5 -117.5 762.5 {name=T1 dir=in}
L 4 -120 760 -100 760 {}
T {T1} -95 754 0 0 0.15 0.15 {}
B 5 -122.5 777.5 -117.5 782.5 {name=T0 dir=in}
L 4 -120 780 -100 780 {}
T {T0} -95 774 0 0 0.15 0.15 {}
B 5 -122.5 797.5 -117.5 802.5 {name=L4 dir=in}
L 4 -120 800 -100 800 {}
T {L4} -95 794 0 0 0.15 0.15 {}
B 5 -122.5 817.5 -117.5 822.5 {name=L3 dir=in}
L 4 -120 820 -100 820 {}
T {L3} -95 814 0 0 0.15 0.15 {}
B 5 -122.5 837.5 -117.5 842.5 {name=L2 dir=in}
L 4 -120 840 -100 840 {}
T {L2} -95 834 0 0 0.15 0.15 {}
B 5 -122.5 857.5 -117.5 862.5 {name=L1 dir=in}
L 4 -120 860 -100 860 {}
T {L1} -95 854 0 0 0.15 0.15 {}
B 5 -122.5 877.5 -117.5 882.5 {name=L0 dir=in}
L 4 -120 880 -100 880 {}
T {L0} -95 874 0 0 0.15 0.15 {}
