v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cayro_tia transimpedance amplifier} -1100 -760 0 0 0.6 0.6 {}
C {devices/iopin.sym} -1060 -640 0 0 {name=p1 lab=VDD}
C {devices/lab_pin.sym} -1000 -640 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -1060 -640 -1000 -640 {lab=}
C {devices/iopin.sym} -1060 -600 0 0 {name=p2 lab=VSS}
C {devices/lab_pin.sym} -1000 -600 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -1060 -600 -1000 -600 {lab=}
T {logic inputs} -1100 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -960 80 0 0 {name=MPDP W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 0.35 for leakage} -915 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -960 180 0 0 {name=MPDN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} -915 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -940 50 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -940 80 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -940 210 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -940 180 0 1 {name=l6 sig_type=std_logic lab=VSS}
N -940 110 -940 150 {lab=}
N -980 80 -1000 80 {lab=}
N -1000 80 -1000 180 {lab=}
N -1000 180 -980 180 {lab=}
N -1000 130 -1040 130 {lab=}
N -940 130 -880 130 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} -700 80 0 0 {name=MPBP W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 0.35 for leakage} -655 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 180 0 0 {name=MPBN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {buffered PD for clamp and pull-down} -655 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -680 50 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -680 80 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -680 210 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -680 180 0 1 {name=l10 sig_type=std_logic lab=VSS}
N -680 110 -680 150 {lab=}
N -720 80 -740 80 {lab=}
N -740 80 -740 180 {lab=}
N -740 180 -720 180 {lab=}
N -740 130 -780 130 {lab=}
N -680 130 -620 130 {lab=}
N -880 130 -780 130 {lab=}
C {devices/lab_pin.sym} -880 130 0 1 {name=l11 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} -620 130 0 1 {name=l12 sig_type=std_logic lab=PDON}
C {devices/ipin.sym} -1100 130 0 0 {name=p3 lab=PD}
N -1100 130 -1040 130 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} -960 360 0 0 {name=MTP W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 0.35 for leakage} -915 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -960 460 0 0 {name=MTN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} -915 500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -940 330 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -940 360 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -940 490 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -940 460 0 1 {name=l16 sig_type=std_logic lab=VSS}
N -940 390 -940 430 {lab=}
N -980 360 -1000 360 {lab=}
N -1000 360 -1000 460 {lab=}
N -1000 460 -980 460 {lab=}
N -1000 410 -1040 410 {lab=}
N -940 410 -880 410 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} -700 360 0 0 {name=MTBP W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 0.35 for leakage} -655 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 460 0 0 {name=MTBN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {buffered TEST for the Rtest switch} -655 500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -680 330 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -680 360 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -680 490 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -680 460 0 1 {name=l20 sig_type=std_logic lab=VSS}
N -680 390 -680 430 {lab=}
N -720 360 -740 360 {lab=}
N -740 360 -740 460 {lab=}
N -740 460 -720 460 {lab=}
N -740 410 -780 410 {lab=}
N -680 410 -620 410 {lab=}
N -880 410 -780 410 {lab=}
C {devices/lab_pin.sym} -880 410 0 1 {name=l21 sig_type=std_logic lab=TESTB}
C {devices/lab_pin.sym} -620 410 0 1 {name=l22 sig_type=std_logic lab=TESTON}
C {devices/ipin.sym} -1100 410 0 0 {name=p4 lab=TEST}
N -1100 410 -1040 410 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} -960 640 0 0 {name=MRPA W=1.68 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series NOR pull-up, doubled width} -915 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -960 740 0 0 {name=MRPB W=1.68 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series NOR pull-up, doubled width} -915 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -960 860 0 0 {name=MRNA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NOR pull-down} -915 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -840 860 0 0 {name=MRNB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NOR pull-down} -795 900 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -940 610 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -940 640 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -940 740 0 1 {name=l25 sig_type=std_logic lab=VDD}
N -940 670 -940 710 {lab=}
C {devices/lab_pin.sym} -940 690 0 1 {name=l26 sig_type=std_logic lab=rstp}
N -940 770 -940 830 {lab=}
N -940 810 -820 810 {lab=}
N -820 810 -820 830 {lab=}
C {devices/lab_pin.sym} -940 890 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -940 860 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -820 890 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -820 860 0 1 {name=l30 sig_type=std_logic lab=VSS}
N -980 640 -1020 640 {lab=}
N -1020 640 -1020 860 {lab=}
N -1020 860 -980 860 {lab=}
C {devices/lab_pin.sym} -980 740 0 0 {name=l31 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} -860 860 0 0 {name=l32 sig_type=std_logic lab=PD}
C {devices/ipin.sym} -1080 750 0 0 {name=p5 lab=RSTSW}
N -1080 750 -1020 750 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} -620 740 0 0 {name=MRIP W=1.68 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the reset switch gate} -575 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -620 840 0 0 {name=MRIN W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the reset switch gate} -575 880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -600 710 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -600 740 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -600 870 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -600 840 0 1 {name=l36 sig_type=std_logic lab=VSS}
N -600 770 -600 810 {lab=}
N -640 740 -660 740 {lab=}
N -660 740 -660 840 {lab=}
N -660 840 -640 840 {lab=}
N -660 790 -700 790 {lab=}
N -600 790 -540 790 {lab=}
N -820 810 -700 810 {lab=}
N -700 810 -700 790 {lab=}
C {devices/lab_pin.sym} -940 810 0 0 {name=l37 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} -540 790 0 1 {name=l38 sig_type=std_logic lab=RSTON}
T {input switches} -400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 20 3 0 {name=MSNS W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sensor switch, Ron under 0.1 % of the sensor} -10 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 180 3 0 {name=MTST W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {test switch, standard Vt for leakage on SUM} -10 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 40 0 0 {name=l39 sig_type=std_logic lab=TESTB}
C {devices/lab_pin.sym} 100 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 200 0 0 {name=l41 sig_type=std_logic lab=TESTON}
C {devices/lab_pin.sym} 100 160 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -120 0 2 0 {name=p6 lab=SENSE}
N -120 0 70 0 {lab=}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} -180 160 1 0 {name=RT[1:2] L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
T {Rtest, 2 segments of the 50k unit} -330 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -210 160 0 0 {name=l43 sig_type=std_logic lab=SBIAS,rt1}
C {devices/lab_pin.sym} -150 160 0 1 {name=l44 sig_type=std_logic lab=rt1,TESTR}
C {devices/lab_pin.sym} -180 140 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 70 160 0 0 {name=l46 sig_type=std_logic lab=TESTR}
C {devices/ipin.sym} -340 100 0 0 {name=p7 lab=SBIAS}
N -340 100 -280 100 {lab=}
C {devices/lab_pin.sym} -280 100 0 1 {name=l47 sig_type=std_logic lab=SBIAS}
T {Rset} -400 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} -200 480 0 0 {name=RS[1:5] L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
T {Rset, 10 segments of the 50k unit keep Rf/Rset = 2} -170 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} -200 620 0 0 {name=RS[6:10] L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 450 0 1 {name=l48 sig_type=std_logic lab=VISET,rs[1:4]}
C {devices/lab_pin.sym} -200 510 0 1 {name=l49 sig_type=std_logic lab=rs[1:4],rs5}
C {devices/lab_pin.sym} -200 590 0 1 {name=l50 sig_type=std_logic lab=rs5,rs[6:9]}
C {devices/lab_pin.sym} -200 650 0 1 {name=l51 sig_type=std_logic lab=rs[6:9],ISET}
C {devices/lab_pin.sym} -220 480 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 620 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -360 420 0 0 {name=p8 lab=VISET}
N -360 420 -300 420 {lab=}
C {devices/lab_pin.sym} -300 420 0 1 {name=l54 sig_type=std_logic lab=VISET}
C {devices/iopin.sym} -360 700 2 0 {name=p9 lab=ISET}
N -360 700 -300 700 {lab=}
C {devices/lab_pin.sym} -300 700 0 1 {name=l55 sig_type=std_logic lab=ISET}
N 130 0 200 0 {lab=}
N 200 0 480 0 {lab=}
N 130 160 200 160 {lab=}
N 200 160 200 0 {lab=}
N 200 0 200 -400 {lab=}
N 200 -400 200 -460 {lab=}
N 200 -460 200 -500 {lab=}
C {devices/iopin.sym} 200 -500 2 0 {name=p10 lab=SUM}
T {feedback} 240 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 340 -560 1 0 {name=RF[1:10] L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
T {Rf, 20 segments of the 50k unit} 300 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 700 -560 1 0 {name=RF[11:20] L=33.82 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 370 -560 0 1 {name=l56 sig_type=std_logic lab=rf[1:9],rf10}
C {devices/lab_pin.sym} 670 -560 0 0 {name=l57 sig_type=std_logic lab=rf10,rf[11:19]}
C {devices/lab_pin.sym} 310 -560 0 0 {name=l58 sig_type=std_logic lab=SUM,rf[1:9]}
C {devices/lab_pin.sym} 730 -560 0 1 {name=l59 sig_type=std_logic lab=rf[11:19],FB}
C {devices/lab_pin.sym} 340 -580 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -580 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -460 3 0 {name=CF model=cap_mim_m3_1 W=27.4 L=27.4 MF=1 spiceprefix=X}
T {Cf 1.5 pF, bottom plate on FB, the low-impedance side} 470 -500 0 0 0.2 0.2 {}
N 200 -460 370 -460 {lab=}
N 430 -460 860 -460 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 400 -380 3 0 {name=MRST W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reset switch, low Ron keeps the follower pole high, L 0.5 for leakage} 470 -370 0 0 0.2 0.2 {}
N 200 -400 370 -400 {lab=}
N 430 -400 860 -400 {lab=}
C {devices/lab_pin.sym} 400 -360 0 0 {name=l62 sig_type=std_logic lab=RSTON}
C {devices/lab_pin.sym} 400 -400 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 860 -460 860 -430 {lab=}
N 860 -430 860 -400 {lab=}
C {devices/iopin.sym} 940 -430 0 0 {name=p11 lab=FB}
N 860 -430 940 -430 {lab=}
T {bias} 160 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -200 0 0 {name=MPU W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {turns every mirror off} 100 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 1 {name=MB W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {diode for the 1 uA sink, long L for matching} 300 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 -230 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l66 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 380 -230 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l68 sig_type=std_logic lab=VDD}
N 380 -170 380 -140 {lab=}
N 380 -140 440 -140 {lab=}
N 440 -140 440 -200 {lab=}
N 440 -200 420 -200 {lab=}
N 260 -170 260 -140 {lab=}
N 260 -140 380 -140 {lab=}
C {devices/ipin.sym} 140 -140 0 0 {name=p12 lab=IB}
N 140 -140 260 -140 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MT W=32 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tail 8 uA, 8x the diode, high gm1 for noise} 640 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l69 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M1 W=60 L=3 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {inverting input, lvt for headroom, large area for offset and flicker} 250 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 0 0 1 {name=M2 W=60 L=3 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {non-inverting input, matched to XM1} 800 -40 0 0 0.2 0.2 {}
N 520 -30 520 -60 {lab=}
N 520 -60 740 -60 {lab=}
N 740 -60 740 -30 {lab=}
N 620 -170 620 -60 {lab=}
C {devices/lab_pin.sym} 680 -60 0 1 {name=l72 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 520 0 0 1 {name=l73 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 740 0 0 0 {name=l74 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 160 0 1 {name=M3 W=12 L=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {mirror load, lvt in strong inversion, low gm for noise, VGS equal to the output device} 250 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 160 0 0 {name=M4 W=12 L=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matched to XM3, large area for flicker} 620 280 0 0 0.2 0.2 {}
N 520 30 520 130 {lab=}
N 740 30 740 130 {lab=}
N 560 160 700 160 {lab=}
N 520 80 630 80 {lab=}
N 630 80 630 160 {lab=}
C {devices/lab_pin.sym} 520 80 0 0 {name=l75 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 520 160 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 160 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {output stage} 1300 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MOUTP W=32 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output source 8 uA, 8x the diode} 1540 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 160 0 0 {name=MOUTN W=60 L=1 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output stage near weak inversion, gm2 about 180 uS} 1540 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l78 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 160 0 1 {name=l81 sig_type=std_logic lab=VSS}
N 740 80 1440 80 {lab=}
N 1440 80 1440 160 {lab=}
N 1440 160 1480 160 {lab=}
C {devices/lab_pin.sym} 1000 80 0 1 {name=l82 sig_type=std_logic lab=N1}
N 1520 -170 1520 -40 {lab=}
N 1520 -40 1520 0 {lab=}
N 1520 0 1520 130 {lab=}
N 520 190 520 230 {lab=}
N 520 230 740 230 {lab=}
N 740 230 1340 230 {lab=}
N 1340 230 1520 230 {lab=}
N 1520 230 1520 190 {lab=}
N 740 190 740 230 {lab=}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 970 -100 1 0 {name=RZ L=8 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
T {nulling resistor, zero near the follower output pole} 860 -190 0 0 0.2 0.2 {}
N 940 80 940 -100 {lab=}
C {devices/lab_pin.sym} 970 -120 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -70 0 0 {name=CC1 model=cap_mim_m3_1 W=24.25 L=24.25 MF=1 spiceprefix=X}
N 1000 -100 1080 -100 {lab=}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -70 0 0 {name=CC2 model=cap_mim_m3_1 W=24.25 L=24.25 MF=1 spiceprefix=X}
N 1080 -100 1160 -100 {lab=}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -70 0 0 {name=CC3 model=cap_mim_m3_1 W=24.25 L=24.25 MF=1 spiceprefix=X}
N 1160 -100 1240 -100 {lab=}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -70 0 0 {name=CC4 model=cap_mim_m3_1 W=24.25 L=24.25 MF=1 spiceprefix=X}
N 1240 -100 1320 -100 {lab=}
N 1080 -40 1160 -40 {lab=}
N 1160 -40 1240 -40 {lab=}
N 1240 -40 1320 -40 {lab=}
N 1320 -40 1520 -40 {lab=}
C {devices/lab_pin.sym} 1040 -100 0 1 {name=l85 sig_type=std_logic lab=NZ}
T {Cc 4.7 pF, four 24.25 um units because the generator stops at 30 um, bottom plates on VOUT} 1060 -160 0 0 0.2 0.2 {}
C {devices/opin.sym} 1720 0 0 0 {name=p13 lab=VOUT}
N 1520 0 1720 0 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 1320 160 0 0 {name=MPN W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {turns the output stage off, long L for low leakage on N1} 1000 300 0 0 0.2 0.2 {}
N 1340 130 1340 80 {lab=}
N 1340 190 1340 230 {lab=}
C {devices/lab_pin.sym} 1300 160 0 0 {name=l86 sig_type=std_logic lab=PDON}
C {devices/lab_pin.sym} 1340 160 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1620 160 0 0 {name=MCL W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {VOUT clamp} 1680 120 0 0 0.2 0.2 {}
N 1640 130 1640 0 {lab=}
C {devices/lab_pin.sym} 1600 160 0 0 {name=l88 sig_type=std_logic lab=PDON}
C {devices/lab_pin.sym} 1640 160 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 190 0 1 {name=l90 sig_type=std_logic lab=VREFA}
C {devices/ipin.sym} 860 0 2 0 {name=p14 lab=VREFA}
N 780 0 860 0 {lab=}
