v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cayro_tia (drawn from a netlist by tools/spice2sch.py)} 0 -260 0 0 0.5 0.5 {}
T {invert the logic inputs} 0 -220 0 0 0.25 0.25 {}
T {combine reset and power-down} 0 -200 0 0 0.25 0.25 {}
T {mirror the bias current} 0 -180 0 0 0.25 0.25 {}
T {amplify the error} 0 -160 0 0 0.25 0.25 {}
T {compensate the second stage} 0 -140 0 0 0.25 0.25 {}
T {shut down in power-down} 0 -120 0 0 0.25 0.25 {}
T {close the feedback} 0 -100 0 0 0.25 0.25 {}
T {select sensor or test resistor} 0 -80 0 0 0.25 0.25 {}
T {feed back through Rf, 20 segments} 0 -60 0 0 0.25 0.25 {}
T {set the reference current through Rset, 10 segments} 0 -40 0 0 0.25 0.25 {}
T {add the test resistor, 2 segments} 0 -20 0 0 0.25 0.25 {}
T {add wire loads} 0 0 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 280 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 310 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 340 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} -200 370 0 0 {name=p4 lab=RSTSW}
C {devices/ipin.sym} -200 400 0 0 {name=p5 lab=TEST}
C {devices/ipin.sym} -200 430 0 0 {name=p6 lab=VREFA}
C {devices/ipin.sym} -200 460 0 0 {name=p7 lab=SBIAS}
C {devices/iopin.sym} -200 490 0 0 {name=p8 lab=SENSE}
C {devices/iopin.sym} -200 520 0 0 {name=p9 lab=SUM}
C {devices/opin.sym} -200 550 0 0 {name=p10 lab=VOUT}
C {devices/iopin.sym} -200 580 0 0 {name=p11 lab=FB}
C {devices/ipin.sym} -200 610 0 0 {name=p12 lab=VISET}
C {devices/iopin.sym} -200 640 0 0 {name=p13 lab=ISET}
C {devices/ipin.sym} -200 670 0 0 {name=p14 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MPDN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l1 lab=PDB}
C {devices/lab_pin.sym} 180 400 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 220 430 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l4 lab=VSS}
T {minimum inverter} 270 360 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 400 0 0 {name=MPDP W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 430 0 1 {name=l5 lab=PDB}
C {devices/lab_pin.sym} 600 400 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 640 370 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 640 400 0 1 {name=l8 lab=VDD}
T {L 0.35 keeps power-down leakage low} 690 360 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MPBN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l9 lab=PDON}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l10 lab=PDB}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l12 lab=VSS}
T {buffered PD for clamp and pull-down} 1110 360 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 400 0 0 {name=MPBP W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 430 0 1 {name=l13 lab=PDON}
C {devices/lab_pin.sym} 1440 400 0 0 {name=l14 lab=PDB}
C {devices/lab_pin.sym} 1480 370 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1480 400 0 1 {name=l16 lab=VDD}
T {L 0.35 for leakage} 1530 360 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 400 0 0 {name=MTN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l17 lab=TESTB}
C {devices/lab_pin.sym} 1860 400 0 0 {name=l18 lab=TEST}
C {devices/lab_pin.sym} 1900 430 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1900 400 0 1 {name=l20 lab=VSS}
T {minimum inverter} 1950 360 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 400 0 0 {name=MTP W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l21 lab=TESTB}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l22 lab=TEST}
C {devices/lab_pin.sym} 2320 370 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l24 lab=VDD}
T {L 0.35 for leakage} 2370 360 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MTBN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l25 lab=TESTON}
C {devices/lab_pin.sym} 180 600 0 0 {name=l26 lab=TESTB}
C {devices/lab_pin.sym} 220 630 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l28 lab=VSS}
T {buffered TEST for the Rtest switch} 270 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 600 0 0 {name=MTBP W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 630 0 1 {name=l29 lab=TESTON}
C {devices/lab_pin.sym} 600 600 0 0 {name=l30 lab=TESTB}
C {devices/lab_pin.sym} 640 570 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 640 600 0 1 {name=l32 lab=VDD}
T {L 0.35 for leakage} 690 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MRNA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l33 lab=RSTB}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l34 lab=RSTSW}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l36 lab=VSS}
T {NOR pull-down} 1110 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 600 0 0 {name=MRNB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 570 0 1 {name=l37 lab=RSTB}
C {devices/lab_pin.sym} 1440 600 0 0 {name=l38 lab=PD}
C {devices/lab_pin.sym} 1480 630 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1480 600 0 1 {name=l40 lab=VSS}
T {NOR pull-down} 1530 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 600 0 0 {name=MRPA W=1.68 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 630 0 1 {name=l41 lab=rstp}
C {devices/lab_pin.sym} 1860 600 0 0 {name=l42 lab=RSTSW}
C {devices/lab_pin.sym} 1900 570 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1900 600 0 1 {name=l44 lab=VDD}
T {series NOR pull-up, doubled width} 1950 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 600 0 0 {name=MRPB W=1.68 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l45 lab=RSTB}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l46 lab=PD}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l47 lab=rstp}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l48 lab=VDD}
T {series NOR pull-up, doubled width} 2370 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MRIN W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l49 lab=RSTON}
C {devices/lab_pin.sym} 180 800 0 0 {name=l50 lab=RSTB}
C {devices/lab_pin.sym} 220 830 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 220 800 0 1 {name=l52 lab=VSS}
T {drives the reset switch gate} 270 760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 800 0 0 {name=MRIP W=1.68 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 830 0 1 {name=l53 lab=RSTON}
C {devices/lab_pin.sym} 600 800 0 0 {name=l54 lab=RSTB}
C {devices/lab_pin.sym} 640 770 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 640 800 0 1 {name=l56 lab=VDD}
T {drives the reset switch gate} 690 760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=MB W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l57 lab=IB}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l58 lab=IB}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l60 lab=VDD}
T {diode for the 1 uA sink, long L for matching} 1110 760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 800 0 0 {name=MT W=32 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 830 0 1 {name=l61 lab=TAIL}
C {devices/lab_pin.sym} 1440 800 0 0 {name=l62 lab=IB}
C {devices/lab_pin.sym} 1480 770 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1480 800 0 1 {name=l64 lab=VDD}
T {tail 8 uA, 8x the diode, high gm1 for noise} 1530 760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 800 0 0 {name=MOUTP W=32 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 830 0 1 {name=l65 lab=VOUT}
C {devices/lab_pin.sym} 1860 800 0 0 {name=l66 lab=IB}
C {devices/lab_pin.sym} 1900 770 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1900 800 0 1 {name=l68 lab=VDD}
T {output stage source 8 uA, 8x the diode} 1950 760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 800 0 0 {name=M1 W=60 L=3 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 830 0 1 {name=l69 lab=D1}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l70 lab=SUM}
C {devices/lab_pin.sym} 2320 770 0 1 {name=l71 lab=TAIL}
C {devices/lab_pin.sym} 2320 800 0 1 {name=l72 lab=TAIL}
T {inverting input, lvt for headroom, large area for offset and flicker} 2370 760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=M2 W=60 L=3 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l73 lab=N1}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l74 lab=VREFA}
C {devices/lab_pin.sym} 220 970 0 1 {name=l75 lab=TAIL}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l76 lab=TAIL}
T {non-inverting input, matched to XM1} 270 960 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 1000 0 0 {name=M3 W=12 L=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 970 0 1 {name=l77 lab=D1}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l78 lab=D1}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 640 1000 0 1 {name=l80 lab=VSS}
T {mirror load, lvt in strong inversion: low gm for noise, VGS equal to the output device} 690 960 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1000 0 0 {name=M4 W=12 L=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l81 lab=N1}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l82 lab=D1}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l84 lab=VSS}
T {mirror load, matched to XM3, large area for flicker} 1110 960 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1000 0 0 {name=MOUTN W=60 L=1 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 970 0 1 {name=l85 lab=VOUT}
C {devices/lab_pin.sym} 1440 1000 0 0 {name=l86 lab=N1}
C {devices/lab_pin.sym} 1480 1030 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1480 1000 0 1 {name=l88 lab=VSS}
T {output stage, near weak inversion for gm2 about 180 uS} 1530 960 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1880 1000 0 0 {name=RZ L=8 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 1030 0 0 {name=l89 lab=N1}
C {devices/lab_pin.sym} 1880 970 0 0 {name=l90 lab=NZ}
C {devices/lab_pin.sym} 1860 1000 0 0 {name=l91 lab=VSS}
T {nulling resistor, zero near the follower output pole} 1950 960 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1000 0 0 {name=CC model=cap_mim_m3_1 W=48.5 L=48.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 970 0 0 {name=l92 lab=NZ}
C {devices/lab_pin.sym} 2300 1030 0 0 {name=l93 lab=VOUT}
T {Cc 4.7 pF for GBW about 1.9 MHz, bottom plate on VOUT} 2370 960 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MPU W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l94 lab=IB}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l95 lab=PDB}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l97 lab=VDD}
T {turns every mirror off} 270 1160 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1200 0 0 {name=MPN W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1170 0 1 {name=l98 lab=N1}
C {devices/lab_pin.sym} 600 1200 0 0 {name=l99 lab=PDON}
C {devices/lab_pin.sym} 640 1230 0 1 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 640 1200 0 1 {name=l101 lab=VSS}
T {turns the output stage off, long L for low leakage on N1} 690 1160 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=MCL W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1170 0 1 {name=l102 lab=VOUT}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l103 lab=PDON}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l104 lab=VREFA}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l105 lab=VSS}
T {VOUT clamp} 1110 1160 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1200 0 0 {name=CF model=cap_mim_m3_1 W=27.4 L=27.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1170 0 0 {name=l106 lab=SUM}
C {devices/lab_pin.sym} 1460 1230 0 0 {name=l107 lab=FB}
T {Cf 1.5 pF, bottom plate on the low-impedance side} 1530 1160 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1200 0 0 {name=MRST W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1170 0 1 {name=l108 lab=SUM}
C {devices/lab_pin.sym} 1860 1200 0 0 {name=l109 lab=RSTON}
C {devices/lab_pin.sym} 1900 1230 0 1 {name=l110 lab=FB}
C {devices/lab_pin.sym} 1900 1200 0 1 {name=l111 lab=VSS}
T {reset switch, low Ron keeps the follower pole high, L 0.5 for leakage} 1950 1160 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1200 0 0 {name=MSNS W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1170 0 1 {name=l112 lab=SENSE}
C {devices/lab_pin.sym} 2280 1200 0 0 {name=l113 lab=TESTB}
C {devices/lab_pin.sym} 2320 1230 0 1 {name=l114 lab=SUM}
C {devices/lab_pin.sym} 2320 1200 0 1 {name=l115 lab=VSS}
T {sensor switch, Ron under 0.1 % of the sensor} 2370 1160 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MTST W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l116 lab=TESTR}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l117 lab=TESTON}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l118 lab=SUM}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l119 lab=VSS}
T {test switch, standard Vt for leakage on SUM} 270 1360 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 620 1400 0 0 {name=RF1 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l120 lab=SUM}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l121 lab=rf1}
C {devices/lab_pin.sym} 600 1400 0 0 {name=l122 lab=VSS}
T {Rf segment 1 of 20, 50k unit shared with Rset and Rtest} 690 1360 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1040 1400 0 0 {name=RF2 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1430 0 0 {name=l123 lab=rf1}
C {devices/lab_pin.sym} 1040 1370 0 0 {name=l124 lab=rf2}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l125 lab=VSS}
T {Rf segment, same 50k unit} 1110 1360 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1460 1400 0 0 {name=RF3 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 1430 0 0 {name=l126 lab=rf2}
C {devices/lab_pin.sym} 1460 1370 0 0 {name=l127 lab=rf3}
C {devices/lab_pin.sym} 1440 1400 0 0 {name=l128 lab=VSS}
T {Rf segment, same 50k unit} 1530 1360 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1880 1400 0 0 {name=RF4 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 1430 0 0 {name=l129 lab=rf3}
C {devices/lab_pin.sym} 1880 1370 0 0 {name=l130 lab=rf4}
C {devices/lab_pin.sym} 1860 1400 0 0 {name=l131 lab=VSS}
T {Rf segment, same 50k unit} 1950 1360 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2300 1400 0 0 {name=RF5 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 1430 0 0 {name=l132 lab=rf4}
C {devices/lab_pin.sym} 2300 1370 0 0 {name=l133 lab=rf5}
C {devices/lab_pin.sym} 2280 1400 0 0 {name=l134 lab=VSS}
T {Rf segment, same 50k unit} 2370 1360 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 1600 0 0 {name=RF6 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1630 0 0 {name=l135 lab=rf5}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l136 lab=rf6}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l137 lab=VSS}
T {Rf segment, same 50k unit} 270 1560 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 620 1600 0 0 {name=RF7 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l138 lab=rf6}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l139 lab=rf7}
C {devices/lab_pin.sym} 600 1600 0 0 {name=l140 lab=VSS}
T {Rf segment, same 50k unit} 690 1560 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1040 1600 0 0 {name=RF8 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1630 0 0 {name=l141 lab=rf7}
C {devices/lab_pin.sym} 1040 1570 0 0 {name=l142 lab=rf8}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l143 lab=VSS}
T {Rf segment, same 50k unit} 1110 1560 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1460 1600 0 0 {name=RF9 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 1630 0 0 {name=l144 lab=rf8}
C {devices/lab_pin.sym} 1460 1570 0 0 {name=l145 lab=rf9}
C {devices/lab_pin.sym} 1440 1600 0 0 {name=l146 lab=VSS}
T {Rf segment, same 50k unit} 1530 1560 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1880 1600 0 0 {name=RF10 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 1630 0 0 {name=l147 lab=rf9}
C {devices/lab_pin.sym} 1880 1570 0 0 {name=l148 lab=rf10}
C {devices/lab_pin.sym} 1860 1600 0 0 {name=l149 lab=VSS}
T {Rf segment, same 50k unit} 1950 1560 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2300 1600 0 0 {name=RF11 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 1630 0 0 {name=l150 lab=rf10}
C {devices/lab_pin.sym} 2300 1570 0 0 {name=l151 lab=rf11}
C {devices/lab_pin.sym} 2280 1600 0 0 {name=l152 lab=VSS}
T {Rf segment, same 50k unit} 2370 1560 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 1800 0 0 {name=RF12 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1830 0 0 {name=l153 lab=rf11}
C {devices/lab_pin.sym} 200 1770 0 0 {name=l154 lab=rf12}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l155 lab=VSS}
T {Rf segment, same 50k unit} 270 1760 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 620 1800 0 0 {name=RF13 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l156 lab=rf12}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l157 lab=rf13}
C {devices/lab_pin.sym} 600 1800 0 0 {name=l158 lab=VSS}
T {Rf segment, same 50k unit} 690 1760 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1040 1800 0 0 {name=RF14 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1830 0 0 {name=l159 lab=rf13}
C {devices/lab_pin.sym} 1040 1770 0 0 {name=l160 lab=rf14}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l161 lab=VSS}
T {Rf segment, same 50k unit} 1110 1760 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1460 1800 0 0 {name=RF15 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 1830 0 0 {name=l162 lab=rf14}
C {devices/lab_pin.sym} 1460 1770 0 0 {name=l163 lab=rf15}
C {devices/lab_pin.sym} 1440 1800 0 0 {name=l164 lab=VSS}
T {Rf segment, same 50k unit} 1530 1760 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1880 1800 0 0 {name=RF16 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 1830 0 0 {name=l165 lab=rf15}
C {devices/lab_pin.sym} 1880 1770 0 0 {name=l166 lab=rf16}
C {devices/lab_pin.sym} 1860 1800 0 0 {name=l167 lab=VSS}
T {Rf segment, same 50k unit} 1950 1760 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2300 1800 0 0 {name=RF17 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 1830 0 0 {name=l168 lab=rf16}
C {devices/lab_pin.sym} 2300 1770 0 0 {name=l169 lab=rf17}
C {devices/lab_pin.sym} 2280 1800 0 0 {name=l170 lab=VSS}
T {Rf segment, same 50k unit} 2370 1760 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 2000 0 0 {name=RF18 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 2030 0 0 {name=l171 lab=rf17}
C {devices/lab_pin.sym} 200 1970 0 0 {name=l172 lab=rf18}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l173 lab=VSS}
T {Rf segment, same 50k unit} 270 1960 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 620 2000 0 0 {name=RF19 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l174 lab=rf18}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l175 lab=rf19}
C {devices/lab_pin.sym} 600 2000 0 0 {name=l176 lab=VSS}
T {Rf segment, same 50k unit} 690 1960 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1040 2000 0 0 {name=RF20 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 2030 0 0 {name=l177 lab=rf19}
C {devices/lab_pin.sym} 1040 1970 0 0 {name=l178 lab=FB}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l179 lab=VSS}
T {Rf segment, same 50k unit} 1110 1960 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1460 2000 0 0 {name=RS1 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 2030 0 0 {name=l180 lab=VISET}
C {devices/lab_pin.sym} 1460 1970 0 0 {name=l181 lab=rs1}
C {devices/lab_pin.sym} 1440 2000 0 0 {name=l182 lab=VSS}
T {Rset segment 1 of 10, same 50k unit keeps Rf/Rset = 2} 1530 1960 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1880 2000 0 0 {name=RS2 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 2030 0 0 {name=l183 lab=rs1}
C {devices/lab_pin.sym} 1880 1970 0 0 {name=l184 lab=rs2}
C {devices/lab_pin.sym} 1860 2000 0 0 {name=l185 lab=VSS}
T {Rset segment, same 50k unit} 1950 1960 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2300 2000 0 0 {name=RS3 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 2030 0 0 {name=l186 lab=rs2}
C {devices/lab_pin.sym} 2300 1970 0 0 {name=l187 lab=rs3}
C {devices/lab_pin.sym} 2280 2000 0 0 {name=l188 lab=VSS}
T {Rset segment, same 50k unit} 2370 1960 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 2200 0 0 {name=RS4 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 2230 0 0 {name=l189 lab=rs3}
C {devices/lab_pin.sym} 200 2170 0 0 {name=l190 lab=rs4}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l191 lab=VSS}
T {Rset segment, same 50k unit} 270 2160 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 620 2200 0 0 {name=RS5 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 2230 0 0 {name=l192 lab=rs4}
C {devices/lab_pin.sym} 620 2170 0 0 {name=l193 lab=rs5}
C {devices/lab_pin.sym} 600 2200 0 0 {name=l194 lab=VSS}
T {Rset segment, same 50k unit} 690 2160 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1040 2200 0 0 {name=RS6 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 2230 0 0 {name=l195 lab=rs5}
C {devices/lab_pin.sym} 1040 2170 0 0 {name=l196 lab=rs6}
C {devices/lab_pin.sym} 1020 2200 0 0 {name=l197 lab=VSS}
T {Rset segment, same 50k unit} 1110 2160 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1460 2200 0 0 {name=RS7 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 2230 0 0 {name=l198 lab=rs6}
C {devices/lab_pin.sym} 1460 2170 0 0 {name=l199 lab=rs7}
C {devices/lab_pin.sym} 1440 2200 0 0 {name=l200 lab=VSS}
T {Rset segment, same 50k unit} 1530 2160 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1880 2200 0 0 {name=RS8 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 2230 0 0 {name=l201 lab=rs7}
C {devices/lab_pin.sym} 1880 2170 0 0 {name=l202 lab=rs8}
C {devices/lab_pin.sym} 1860 2200 0 0 {name=l203 lab=VSS}
T {Rset segment, same 50k unit} 1950 2160 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2300 2200 0 0 {name=RS9 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 2230 0 0 {name=l204 lab=rs8}
C {devices/lab_pin.sym} 2300 2170 0 0 {name=l205 lab=rs9}
C {devices/lab_pin.sym} 2280 2200 0 0 {name=l206 lab=VSS}
T {Rset segment, same 50k unit} 2370 2160 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 2400 0 0 {name=RS10 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 2430 0 0 {name=l207 lab=rs9}
C {devices/lab_pin.sym} 200 2370 0 0 {name=l208 lab=ISET}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l209 lab=VSS}
T {Rset segment, same 50k unit} 270 2360 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 620 2400 0 0 {name=RT1 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l210 lab=SBIAS}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l211 lab=rt1}
C {devices/lab_pin.sym} 600 2400 0 0 {name=l212 lab=VSS}
T {Rtest segment 1 of 2, same 50k unit} 690 2360 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1040 2400 0 0 {name=RT2 L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 2430 0 0 {name=l213 lab=rt1}
C {devices/lab_pin.sym} 1040 2370 0 0 {name=l214 lab=TESTR}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l215 lab=VSS}
T {Rtest segment, same 50k unit} 1110 2360 0 0 0.18 0.18 {}
C {devices/capa.sym} 1460 2400 0 0 {name=C_wSUM value=10f m=1}
C {devices/lab_pin.sym} 1460 2370 0 0 {name=l216 lab=SUM}
C {devices/lab_pin.sym} 1460 2430 0 0 {name=l217 lab=VSS}
T {wire estimate} 1530 2360 0 0 0.18 0.18 {}
C {devices/capa.sym} 1880 2400 0 0 {name=C_wFB value=5f m=1}
C {devices/lab_pin.sym} 1880 2370 0 0 {name=l218 lab=FB}
C {devices/lab_pin.sym} 1880 2430 0 0 {name=l219 lab=VSS}
T {wire estimate} 1950 2360 0 0 0.18 0.18 {}
C {devices/capa.sym} 2300 2400 0 0 {name=C_wVOUT value=10f m=1}
C {devices/lab_pin.sym} 2300 2370 0 0 {name=l220 lab=VOUT}
C {devices/lab_pin.sym} 2300 2430 0 0 {name=l221 lab=VSS}
T {wire estimate} 2370 2360 0 0 0.18 0.18 {}
C {devices/capa.sym} 200 2600 0 0 {name=C_wN1 value=3f m=1}
C {devices/lab_pin.sym} 200 2570 0 0 {name=l222 lab=N1}
C {devices/lab_pin.sym} 200 2630 0 0 {name=l223 lab=VSS}
T {wire estimate} 270 2560 0 0 0.18 0.18 {}
C {devices/capa.sym} 620 2600 0 0 {name=C_wIB value=5f m=1}
C {devices/lab_pin.sym} 620 2570 0 0 {name=l224 lab=IB}
C {devices/lab_pin.sym} 620 2630 0 0 {name=l225 lab=VSS}
T {wire estimate} 690 2560 0 0 0.18 0.18 {}
