v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cayro_capdac split capacitor array, 5 + 5 bits} -760 -760 0 0 0.6 0.6 {}
C {devices/iopin.sym} -740 -680 0 0 {name=p1 lab=VDD}
C {devices/lab_pin.sym} -680 -680 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -740 -680 -680 -680 {lab=VDD}
C {devices/iopin.sym} -740 -640 0 0 {name=p2 lab=VSS}
C {devices/lab_pin.sym} -680 -640 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -740 -640 -680 -640 {lab=VSS}
C {devices/ipin.sym} -760 -400 0 0 {name=p3 lab=TRACK}
C {devices/ipin.sym} -760 0 0 0 {name=p4 lab=TOPRST}
C {devices/iopin.sym} -760 500 2 0 {name=p5 lab=VOUT}
C {devices/iopin.sym} -760 620 2 0 {name=p6 lab=REFP}
C {devices/iopin.sym} -760 740 2 0 {name=p7 lab=REFN}
C {devices/iopin.sym} -760 860 2 0 {name=p8 lab=VREFA}
C {devices/iopin.sym} 3620 -120 0 0 {name=p9 lab=TOP}
C {devices/ipin.sym} 240 -330 0 0 {name=p10 lab=T30}
C {devices/ipin.sym} 240 -300 0 0 {name=p11 lab=T29}
C {devices/ipin.sym} 240 -270 0 0 {name=p12 lab=T28}
C {devices/ipin.sym} 240 -240 0 0 {name=p13 lab=T27}
C {devices/ipin.sym} 240 -210 0 0 {name=p14 lab=T26}
C {devices/ipin.sym} 240 -180 0 0 {name=p15 lab=T25}
C {devices/ipin.sym} 240 -150 0 0 {name=p16 lab=T24}
C {devices/ipin.sym} 240 -120 0 0 {name=p17 lab=T23}
C {devices/ipin.sym} 240 -90 0 0 {name=p18 lab=T22}
C {devices/ipin.sym} 240 -60 0 0 {name=p19 lab=T21}
C {devices/ipin.sym} 240 -30 0 0 {name=p20 lab=T20}
C {devices/ipin.sym} 240 0 0 0 {name=p21 lab=T19}
C {devices/ipin.sym} 240 30 0 0 {name=p22 lab=T18}
C {devices/ipin.sym} 240 60 0 0 {name=p23 lab=T17}
C {devices/ipin.sym} 240 90 0 0 {name=p24 lab=T16}
C {devices/ipin.sym} 240 120 0 0 {name=p25 lab=T15}
C {devices/ipin.sym} 240 150 0 0 {name=p26 lab=T14}
C {devices/ipin.sym} 240 180 0 0 {name=p27 lab=T13}
C {devices/ipin.sym} 240 210 0 0 {name=p28 lab=T12}
C {devices/ipin.sym} 240 240 0 0 {name=p29 lab=T11}
C {devices/ipin.sym} 240 270 0 0 {name=p30 lab=T10}
C {devices/ipin.sym} 240 300 0 0 {name=p31 lab=T9}
C {devices/ipin.sym} 240 330 0 0 {name=p32 lab=T8}
C {devices/ipin.sym} 240 360 0 0 {name=p33 lab=T7}
C {devices/ipin.sym} 240 390 0 0 {name=p34 lab=T6}
C {devices/ipin.sym} 240 420 0 0 {name=p35 lab=T5}
C {devices/ipin.sym} 240 450 0 0 {name=p36 lab=T4}
C {devices/ipin.sym} 240 480 0 0 {name=p37 lab=T3}
C {devices/ipin.sym} 240 510 0 0 {name=p38 lab=T2}
C {devices/ipin.sym} 240 540 0 0 {name=p39 lab=T1}
C {devices/ipin.sym} 240 570 0 0 {name=p40 lab=T0}
C {devices/ipin.sym} 240 820 0 0 {name=p41 lab=L4}
C {devices/ipin.sym} 240 850 0 0 {name=p42 lab=L3}
C {devices/ipin.sym} 240 880 0 0 {name=p43 lab=L2}
C {devices/ipin.sym} 240 910 0 0 {name=p44 lab=L1}
C {devices/ipin.sym} 240 940 0 0 {name=p45 lab=L0}
T {control buffers} -760 -640 0 0 0.3 0.3 {}
N -760 -400 -640 -400 {lab=TRACK}
C {sky130_fd_pr/pfet_01v8.sym} -600 -450 0 0 {name=MPtrk1 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {TRACK buffer, also drives the terminating} -660 -560 0 0 0.2 0.2 {}
T {REFN switch, L 0.35 for low leakage} -660 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -350 0 0 {name=MNtrk1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {TRACK buffer, also drives the terminating} -660 -300 0 0 0.2 0.2 {}
T {REFN switch} -660 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 -480 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 -450 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 -350 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 -320 0 1 {name=l34 sig_type=std_logic lab=VSS}
N -640 -450 -640 -400 {lab=TRACK}
N -640 -400 -640 -350 {lab=TRACK}
N -640 -450 -620 -450 {lab=TRACK}
N -640 -350 -620 -350 {lab=TRACK}
N -580 -420 -580 -400 {lab=TRKB}
N -580 -400 -580 -380 {lab=TRKB}
N -580 -400 -340 -400 {lab=TRKB}
C {devices/lab_pin.sym} -460 -400 0 1 {name=l5a sig_type=std_logic lab=TRKB}
C {sky130_fd_pr/pfet_01v8.sym} -300 -450 0 0 {name=MPtrk2 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {TRACK driver, fans out to 109 gates,} -360 -560 0 0 0.2 0.2 {}
T {L 0.35 for low leakage} -360 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -350 0 0 {name=MNtrk2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {TRACK driver, fans out to 109 gates} -360 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -480 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 -450 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 -350 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 -320 0 1 {name=l44 sig_type=std_logic lab=VSS}
N -340 -450 -340 -400 {lab=TRKB}
N -340 -400 -340 -350 {lab=TRKB}
N -340 -450 -320 -450 {lab=TRKB}
N -340 -350 -320 -350 {lab=TRKB}
N -280 -420 -280 -400 {lab=TRK}
N -280 -400 -280 -380 {lab=TRK}
N -280 -400 -160 -400 {lab=TRK}
C {devices/lab_pin.sym} -160 -400 0 1 {name=l5b sig_type=std_logic lab=TRK}
N -760 0 -640 0 {lab=TOPRST}
C {sky130_fd_pr/pfet_01v8.sym} -600 -50 0 0 {name=MPrst1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {TOPRST buffer, L 0.35 for low leakage} -660 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 50 0 0 {name=MNrst1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {TOPRST buffer} -660 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 -80 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 -50 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 50 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 80 0 1 {name=l54 sig_type=std_logic lab=VSS}
N -640 -50 -640 0 {lab=TOPRST}
N -640 0 -640 50 {lab=TOPRST}
N -640 -50 -620 -50 {lab=TOPRST}
N -640 50 -620 50 {lab=TOPRST}
N -580 -20 -580 0 {lab=RSTB}
N -580 0 -580 20 {lab=RSTB}
N -580 0 -340 0 {lab=RSTB}
C {devices/lab_pin.sym} -460 0 0 1 {name=l5c sig_type=std_logic lab=RSTB}
C {sky130_fd_pr/pfet_01v8.sym} -300 -50 0 0 {name=MPrst2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {TOPRST driver, matches the comparator's,} -360 -160 0 0 0.2 0.2 {}
T {L 0.35 for low leakage} -360 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 50 0 0 {name=MNrst2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {TOPRST driver, matches the comparator's} -360 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -80 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 -50 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 50 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 80 0 1 {name=l64 sig_type=std_logic lab=VSS}
N -340 -50 -340 0 {lab=RSTB}
N -340 0 -340 50 {lab=RSTB}
N -340 -50 -320 -50 {lab=RSTB}
N -340 50 -320 50 {lab=RSTB}
N -280 -20 -280 0 {lab=RST}
N -280 0 -280 20 {lab=RST}
N -280 0 -160 0 {lab=RST}
C {devices/lab_pin.sym} -160 0 0 1 {name=l5d sig_type=std_logic lab=RST}
T {references} -760 420 0 0 0.3 0.3 {}
N -760 500 -600 500 {lab=VOUT}
C {devices/lab_pin.sym} -600 500 0 1 {name=l7a sig_type=std_logic lab=VOUT}
N -760 620 -600 620 {lab=REFP}
C {devices/lab_pin.sym} -600 620 0 1 {name=l7c sig_type=std_logic lab=REFP}
N -760 740 -600 740 {lab=REFN}
C {devices/lab_pin.sym} -600 740 0 1 {name=l7e sig_type=std_logic lab=REFN}
N -760 860 -600 860 {lab=VREFA}
C {devices/lab_pin.sym} -600 860 0 1 {name=l7g sig_type=std_logic lab=VREFA}
T {thermometer half on TOP, 31 units} 440 -300 0 0 0.3 0.3 {}
N 500 200 560 200 {lab=T30,T29,T28,T27,T26,T25,T24,T23,T22,T21,T20,T19,T18,T17,T16,T15,T14,T13,T12,T11,T10,T9,T8,T7,T6,T5,T4,T3,T2,T1,T0}
C {devices/lab_wire.sym} 520 -220 0 1 {name=l8a sig_type=std_logic lab=T30,T29,T28,T27,T26,T25,T24,T23,T22,T21,T20,T19,T18,T17,T16,T15,T14,T13,T12,T11,T10,T9,T8,T7,T6,T5,T4,T3,T2,T1,T0}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=MPM[30:0] W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bit inverters, L 0.35 for low leakage} 540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MNM[30:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit inverters} 540 300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 120 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 150 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 250 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 280 0 1 {name=l94 sig_type=std_logic lab=VSS}
N 560 150 560 200 {lab=T30,T29,T28,T27,T26,T25,T24,T23,T22,T21,T20,T19,T18,T17,T16,T15,T14,T13,T12,T11,T10,T9,T8,T7,T6,T5,T4,T3,T2,T1,T0}
N 560 200 560 250 {lab=T30,T29,T28,T27,T26,T25,T24,T23,T22,T21,T20,T19,T18,T17,T16,T15,T14,T13,T12,T11,T10,T9,T8,T7,T6,T5,T4,T3,T2,T1,T0}
N 560 150 580 150 {lab=T30,T29,T28,T27,T26,T25,T24,T23,T22,T21,T20,T19,T18,T17,T16,T15,T14,T13,T12,T11,T10,T9,T8,T7,T6,T5,T4,T3,T2,T1,T0}
N 560 250 580 250 {lab=T30,T29,T28,T27,T26,T25,T24,T23,T22,T21,T20,T19,T18,T17,T16,T15,T14,T13,T12,T11,T10,T9,T8,T7,T6,T5,T4,T3,T2,T1,T0}
N 620 180 620 200 {lab=TB[30:0]}
N 620 200 620 220 {lab=TB[30:0]}
N 620 200 720 200 {lab=TB[30:0]}
C {devices/lab_pin.sym} 720 200 0 1 {name=l8b sig_type=std_logic lab=TB[30:0]}
C {sky130_fd_pr/pfet_01v8.sym} 900 50 0 0 {name=MPPA[30:0] W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 130 0 0 {name=MPPB[30:0] W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {REFP select, drives one switch gate} 880 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MNPA[30:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 260 0 0 {name=MNPB[30:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {REFP select, minimum} 880 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 20 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 50 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 130 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 50 0 0 {name=l104 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 880 130 0 0 {name=l105 sig_type=std_logic lab=TB[30:0]}
N 920 80 920 100 {lab=PMID[30:0]}
C {devices/lab_pin.sym} 920 90 0 0 {name=l106 sig_type=std_logic lab=PMID[30:0]}
N 920 160 920 200 {lab=PON[30:0]}
N 920 200 920 230 {lab=PON[30:0]}
N 920 200 1040 200 {lab=PON[30:0]}
N 1040 200 1040 230 {lab=PON[30:0]}
C {devices/lab_pin.sym} 880 260 0 0 {name=l107 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 1000 260 0 0 {name=l108 sig_type=std_logic lab=TB[30:0]}
C {devices/lab_pin.sym} 920 260 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 290 0 1 {name=l10a sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 260 0 1 {name=l10b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l10c sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l8c sig_type=std_logic lab=PON[30:0]}
C {sky130_fd_pr/pfet_01v8.sym} 1200 50 0 0 {name=MPNA[30:0] W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 130 0 0 {name=MPNB[30:0] W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {REFN select, drives one switch gate} 1180 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MNNA[30:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 260 0 0 {name=MNNB[30:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {REFN select, minimum} 1180 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 20 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 50 0 0 {name=l114 sig_type=std_logic lab=TRK}
N 1220 80 1220 100 {lab=NMID[30:0]}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l116 sig_type=std_logic lab=NMID[30:0]}
N 1220 160 1220 200 {lab=NON[30:0]}
N 1220 200 1220 230 {lab=NON[30:0]}
N 1220 200 1340 200 {lab=NON[30:0]}
N 1340 200 1340 230 {lab=NON[30:0]}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l117 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l11a sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 260 0 1 {name=l11b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 290 0 1 {name=l11c sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 200 0 1 {name=l8d sig_type=std_logic lab=NON[30:0]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 60 0 0 {name=MSMV[30:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 180 0 0 {name=MSMP[30:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 300 0 0 {name=MSMN[30:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 60 0 0 {name=l121 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 1480 180 0 0 {name=l122 sig_type=std_logic lab=PON[30:0]}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l123 sig_type=std_logic lab=NON[30:0]}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l124 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l125 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l126 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l129 sig_type=std_logic lab=VSS}
N 1520 30 1600 30 {lab=BM[30:0]}
N 1520 150 1600 150 {lab=BM[30:0]}
N 1520 270 1600 270 {lab=BM[30:0]}
N 1600 30 1600 150 {lab=BM[30:0]}
N 1600 150 1600 270 {lab=BM[30:0]}
C {devices/lab_pin.sym} 1600 210 0 1 {name=l12a sig_type=std_logic lab=BM[30:0]}
T {track, REFP and REFN switches,} 1420 -70 0 0 0.2 0.2 {}
T {lvt passes up to 1 V, settles in ns} 1420 -50 0 0 0.2 0.2 {}
N 1600 30 1600 -20 {lab=BM[30:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -50 0 0 {name=CM[30:0] model=cap_mim_m3_1 W=3.45 L=3.45 MF=1 spiceprefix=X}
T {unit Cu 26 fF, 0.14 % mismatch} 1420 -100 0 0 0.2 0.2 {}
N 1600 -80 1600 -120 {lab=TOP}
N 1600 -120 3300 -120 {lab=TOP}
N 3300 -120 3440 -120 {lab=TOP}
N 3440 -120 3500 -120 {lab=TOP}
N 3500 -120 3620 -120 {lab=TOP}
C {devices/lab_pin.sym} 2000 -120 0 1 {name=l8e sig_type=std_logic lab=TOP}
T {top-plate resets} 3300 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3420 -90 0 0 {name=MRtop W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum for low injection,} 3380 -250 0 0 0.2 0.2 {}
T {standard Vt for low leakage at 125 C} 3380 -230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3400 -90 0 0 {name=l8f sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 3440 -90 0 1 {name=l8g sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3440 -60 0 1 {name=l8h sig_type=std_logic lab=VREFA}
N 500 200 500 -220 {lab=T}
N 500 -220 1160 -220 {lab=T}
N 1160 -220 1160 130 {lab=T}
N 1160 130 1180 130 {lab=T}
N 1160 130 1160 330 {lab=T}
N 1160 330 1280 330 {lab=T}
N 1280 330 1280 260 {lab=T}
N 1280 260 1300 260 {lab=T}
T {bridge} 3180 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 300 2 0 {name=Cbridge model=cap_mim_m3_1 W=3.55 L=3.45 MF=1 spiceprefix=X}
T {(32 Cu + LSBN wiring)/31, sized on the extraction,} 3340 280 0 0 0.2 0.2 {}
T {top plate on LSBN} 3340 300 0 0 0.2 0.2 {}
N 3300 270 3300 -120 {lab=TOP}
N 3300 330 3300 580 {lab=LSBN}
T {binary half on LSBN} 440 560 0 0 0.3 0.3 {}
N 440 900 560 900 {lab=L4,L3,L2,L1,L0}
C {devices/lab_pin.sym} 440 900 0 0 {name=l9a sig_type=std_logic lab=L4,L3,L2,L1,L0}
C {sky130_fd_pr/pfet_01v8.sym} 600 850 0 0 {name=MPL[4:0] W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bit inverters, L 0.35 for low leakage} 540 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 950 0 0 {name=MNL[4:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit inverters} 540 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 820 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 850 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 950 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 980 0 1 {name=l134 sig_type=std_logic lab=VSS}
N 560 850 560 900 {lab=L4,L3,L2,L1,L0}
N 560 900 560 950 {lab=L4,L3,L2,L1,L0}
N 560 850 580 850 {lab=L4,L3,L2,L1,L0}
N 560 950 580 950 {lab=L4,L3,L2,L1,L0}
N 620 880 620 900 {lab=LB[4:0]}
N 620 900 620 920 {lab=LB[4:0]}
N 620 900 720 900 {lab=LB[4:0]}
C {devices/lab_pin.sym} 720 900 0 1 {name=l9b sig_type=std_logic lab=LB[4:0]}
C {sky130_fd_pr/pfet_01v8.sym} 900 750 0 0 {name=MPPLA[4:0] W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 830 0 0 {name=MPPLB[4:0] W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {REFP select, drives one switch gate} 880 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 960 0 0 {name=MNPLA[4:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 960 0 0 {name=MNPLB[4:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {REFP select, minimum} 880 1010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 720 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 750 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 830 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 750 0 0 {name=l144 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 880 830 0 0 {name=l145 sig_type=std_logic lab=LB[4:0]}
N 920 780 920 800 {lab=PMIDL[4:0]}
C {devices/lab_pin.sym} 920 790 0 0 {name=l146 sig_type=std_logic lab=PMIDL[4:0]}
N 920 860 920 900 {lab=PONL[4:0]}
N 920 900 920 930 {lab=PONL[4:0]}
N 920 900 1040 900 {lab=PONL[4:0]}
N 1040 900 1040 930 {lab=PONL[4:0]}
C {devices/lab_pin.sym} 880 960 0 0 {name=l147 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 1000 960 0 0 {name=l148 sig_type=std_logic lab=LB[4:0]}
C {devices/lab_pin.sym} 920 960 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 990 0 1 {name=l14a sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 960 0 1 {name=l14b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 990 0 1 {name=l14c sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 900 0 1 {name=l9c sig_type=std_logic lab=PONL[4:0]}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=MPNLA[4:0] W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 830 0 0 {name=MPNLB[4:0] W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {REFN select, drives one switch gate} 1180 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MNNLA[4:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 960 0 0 {name=MNNLB[4:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {REFN select, minimum} 1180 1010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l154 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 1180 830 0 0 {name=l155 sig_type=std_logic lab=L4,L3,L2,L1,L0}
N 1220 780 1220 800 {lab=NMIDL[4:0]}
C {devices/lab_pin.sym} 1220 790 0 0 {name=l156 sig_type=std_logic lab=NMIDL[4:0]}
N 1220 860 1220 900 {lab=NONL[4:0]}
N 1220 900 1220 930 {lab=NONL[4:0]}
N 1220 900 1340 900 {lab=NONL[4:0]}
N 1340 900 1340 930 {lab=NONL[4:0]}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l157 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 1300 960 0 0 {name=l158 sig_type=std_logic lab=L4,L3,L2,L1,L0}
C {devices/lab_pin.sym} 1220 960 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 990 0 1 {name=l15a sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 960 0 1 {name=l15b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 990 0 1 {name=l15c sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 900 0 1 {name=l9d sig_type=std_logic lab=NONL[4:0]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 760 0 0 {name=MSL4V W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 880 0 0 {name=MSL4P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1000 0 0 {name=MSL4N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 760 0 0 {name=l161 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 1480 880 0 0 {name=l162 sig_type=std_logic lab=PONL[4]}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l163 sig_type=std_logic lab=NONL[4]}
C {devices/lab_pin.sym} 1520 790 0 1 {name=l164 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1520 910 0 1 {name=l165 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l166 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 1520 760 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 880 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l169 sig_type=std_logic lab=VSS}
N 1520 730 1600 730 {lab=BL[4]}
N 1520 850 1600 850 {lab=BL[4]}
N 1520 970 1600 970 {lab=BL[4]}
N 1600 730 1600 850 {lab=BL[4]}
N 1600 850 1600 970 {lab=BL[4]}
C {devices/lab_pin.sym} 1600 910 0 1 {name=l16a sig_type=std_logic lab=BL[4]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 760 0 0 {name=MSL3V W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 880 0 0 {name=MSL3P W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 1000 0 0 {name=MSL3N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1730 760 0 0 {name=l171 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 1730 880 0 0 {name=l172 sig_type=std_logic lab=PONL[3]}
C {devices/lab_pin.sym} 1730 1000 0 0 {name=l173 sig_type=std_logic lab=NONL[3]}
C {devices/lab_pin.sym} 1770 790 0 1 {name=l174 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1770 910 0 1 {name=l175 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 1770 1030 0 1 {name=l176 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 1770 760 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1770 880 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1770 1000 0 1 {name=l179 sig_type=std_logic lab=VSS}
N 1770 730 1850 730 {lab=BL[3]}
N 1770 850 1850 850 {lab=BL[3]}
N 1770 970 1850 970 {lab=BL[3]}
N 1850 730 1850 850 {lab=BL[3]}
N 1850 850 1850 970 {lab=BL[3]}
C {devices/lab_pin.sym} 1850 910 0 1 {name=l17a sig_type=std_logic lab=BL[3]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 760 0 0 {name=MSLV[2:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 880 0 0 {name=MSLP[2:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1000 0 0 {name=MSLN[2:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 760 0 0 {name=l181 sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 1980 880 0 0 {name=l182 sig_type=std_logic lab=PONL[2:0]}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l183 sig_type=std_logic lab=NONL[2:0]}
C {devices/lab_pin.sym} 2020 790 0 1 {name=l184 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 2020 910 0 1 {name=l185 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l186 sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 2020 760 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 880 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l189 sig_type=std_logic lab=VSS}
N 2020 730 2100 730 {lab=BL[2:0]}
N 2020 850 2100 850 {lab=BL[2:0]}
N 2020 970 2100 970 {lab=BL[2:0]}
N 2100 730 2100 850 {lab=BL[2:0]}
N 2100 850 2100 970 {lab=BL[2:0]}
C {devices/lab_pin.sym} 2100 910 0 1 {name=l18a sig_type=std_logic lab=BL[2:0]}
T {track, REFP and REFN switches,} 1500 1080 0 0 0.2 0.2 {}
T {lvt passes up to 1 V, settles in ns,} 1500 1100 0 0 0.2 0.2 {}
T {bit 4 W 1, bit 3 W 0.5, bits 2 to 0 minimum} 1500 1120 0 0 0.2 0.2 {}
N 2300 580 3300 580 {lab=LSBN}
N 3300 580 3440 580 {lab=LSBN}
C {devices/lab_pin.sym} 2400 580 0 0 {name=l9e sig_type=std_logic lab=LSBN}
T {unit Cu, one instance each for matching} 2300 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 640 0 0 {name=CL4[15:0] model=cap_mim_m3_1 W=3.45 L=3.45 MF=1 spiceprefix=X}
N 2300 610 2300 580 {lab=LSBN}
C {devices/lab_pin.sym} 2300 670 0 0 {name=l9f sig_type=std_logic lab=BL[4]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 640 0 0 {name=CL3[7:0] model=cap_mim_m3_1 W=3.45 L=3.45 MF=1 spiceprefix=X}
N 2450 610 2450 580 {lab=LSBN}
C {devices/lab_pin.sym} 2450 670 0 0 {name=l9g sig_type=std_logic lab=BL[3]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 640 0 0 {name=CL2[3:0] model=cap_mim_m3_1 W=3.45 L=3.45 MF=1 spiceprefix=X}
N 2600 610 2600 580 {lab=LSBN}
C {devices/lab_pin.sym} 2600 670 0 0 {name=l9h sig_type=std_logic lab=BL[2]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2750 640 0 0 {name=CL1[1:0] model=cap_mim_m3_1 W=3.45 L=3.45 MF=1 spiceprefix=X}
N 2750 610 2750 580 {lab=LSBN}
C {devices/lab_pin.sym} 2750 670 0 0 {name=l9i sig_type=std_logic lab=BL[1]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 640 0 0 {name=CL0 model=cap_mim_m3_1 W=3.45 L=3.45 MF=1 spiceprefix=X}
N 2900 610 2900 580 {lab=LSBN}
C {devices/lab_pin.sym} 2900 670 0 0 {name=l9j sig_type=std_logic lab=BL[0]}
T {terminating unit} 3000 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3050 640 0 0 {name=Cterm model=cap_mim_m3_1 W=3.45 L=3.45 MF=1 spiceprefix=X}
T {terminating unit Cu} 3070 600 0 0 0.2 0.2 {}
N 3050 610 3050 580 {lab=LSBN}
N 3050 670 3050 700 {lab=BT}
N 3050 700 3150 700 {lab=BT}
N 3150 700 3150 770 {lab=BT}
N 3150 770 3150 890 {lab=BT}
N 3070 770 3150 770 {lab=BT}
N 3070 890 3150 890 {lab=BT}
C {devices/lab_pin.sym} 3150 830 0 1 {name=l9k sig_type=std_logic lab=BT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3050 800 0 0 {name=MStv W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {track switch, lvt passes up to 1 V} 3180 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3050 920 0 0 {name=MStn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {REFN while converting} 3180 910 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3030 800 0 0 {name=l9l sig_type=std_logic lab=TRK}
C {devices/lab_pin.sym} 3030 920 0 0 {name=l9m sig_type=std_logic lab=TRKB}
C {devices/lab_pin.sym} 3070 800 0 1 {name=l9n sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3070 920 0 1 {name=l9o sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3070 830 0 0 {name=l9p sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 3070 950 0 0 {name=l9q sig_type=std_logic lab=REFN}
C {sky130_fd_pr/nfet_01v8.sym} 3420 610 0 0 {name=MRlsb W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as the TOP reset} 3380 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3400 610 0 0 {name=l9r sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 3440 610 0 1 {name=l9s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3440 640 0 1 {name=l9t sig_type=std_logic lab=VREFA}
