v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cayro_idac 8-bit current DAC with V-to-I reference loop} -1560 -820 0 0 0.6 0.6 {}
C {devices/iopin.sym} -1540 -740 0 0 {name=p1 lab=VDD}
C {devices/lab_pin.sym} -1480 -740 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -1540 -740 -1480 -740 {lab=VDD}
C {devices/iopin.sym} -1540 -700 0 0 {name=p2 lab=VSS}
C {devices/lab_pin.sym} -1480 -700 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -1540 -700 -1480 -700 {lab=VSS}
C {devices/ipin.sym} -1560 300 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} -1560 120 0 0 {name=p4 lab=RSTSW}
C {devices/ipin.sym} 0 -260 2 0 {name=p5 lab=VREFA}
C {devices/opin.sym} 880 -660 3 0 {name=p6 lab=ISET}
C {devices/ipin.sym} -700 -260 0 0 {name=p7 lab=ISENSE}
C {devices/opin.sym} 2180 1080 0 0 {name=p8 lab=SUM}
C {devices/ipin.sym} -700 -340 0 0 {name=p9 lab=IB}
C {devices/ipin.sym} 700 1180 0 0 {name=p10 lab=ZA7}
C {devices/ipin.sym} 700 1210 0 0 {name=p11 lab=ZA6}
C {devices/ipin.sym} 700 1240 0 0 {name=p12 lab=ZA5}
C {devices/ipin.sym} 700 1270 0 0 {name=p13 lab=ZA4}
C {devices/ipin.sym} 700 1300 0 0 {name=p14 lab=ZA3}
C {devices/ipin.sym} 700 1330 0 0 {name=p15 lab=ZA2}
C {devices/ipin.sym} 700 1360 0 0 {name=p16 lab=ZA1}
C {devices/ipin.sym} 700 1390 0 0 {name=p17 lab=ZA0}
T {control drivers} -1560 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 250 0 0 {name=IPDP W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {power-down inverter,} -1460 160 0 0 0.2 0.2 {}
T {L >= 0.35 for power-down leakage} -1460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 350 0 0 {name=IPDN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {power-down inverter} -1460 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1380 220 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1380 250 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1380 350 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1380 380 0 1 {name=l6 sig_type=std_logic lab=VSS}
N -1560 300 -1440 300 {lab=PD}
N -1440 250 -1440 300 {lab=PD}
N -1440 300 -1440 350 {lab=PD}
N -1440 250 -1420 250 {lab=PD}
N -1440 350 -1420 350 {lab=PD}
N -1380 280 -1380 300 {lab=PDB}
N -1380 300 -1380 320 {lab=PDB}
N -1380 300 -1280 300 {lab=PDB}
C {devices/lab_pin.sym} -1280 300 0 1 {name=l7 sig_type=std_logic lab=PDB}
C {sky130_fd_pr/pfet_01v8.sym} -1100 250 0 0 {name=NBP W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -980 250 0 0 {name=NBQ W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NBP and NBQ, boost NAND with weak pull-ups} -1180 140 0 0 0.2 0.2 {}
T {so the boost fades out over a few hundred ns} -1180 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1080 220 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1080 250 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -960 220 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -960 250 0 1 {name=l11 sig_type=std_logic lab=VDD}
N -1560 120 -1140 120 {lab=RSTSW}
N -1140 120 -1140 250 {lab=RSTSW}
N -1140 250 -1140 370 {lab=RSTSW}
N -1140 250 -1120 250 {lab=RSTSW}
N -1140 370 -1120 370 {lab=RSTSW}
C {devices/lab_pin.sym} -1000 250 0 0 {name=l12 sig_type=std_logic lab=PDB}
N -1080 280 -1080 310 {lab=BSTB}
N -960 280 -960 310 {lab=BSTB}
N -1080 310 -960 310 {lab=BSTB}
N -960 310 -880 310 {lab=BSTB}
N -880 310 -780 310 {lab=BSTB}
N -1080 310 -1080 340 {lab=BSTB}
C {devices/lab_pin.sym} -920 310 0 1 {name=l13 sig_type=std_logic lab=BSTB}
C {sky130_fd_pr/nfet_01v8.sym} -1100 370 0 0 {name=NBN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {boost NAND} -1040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 460 0 0 {name=NBM W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {boost NAND} -1040 490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1080 370 0 1 {name=l14 sig_type=std_logic lab=VSS}
N -1080 400 -1080 430 {lab=NBST}
C {devices/lab_pin.sym} -1080 415 0 0 {name=l15 sig_type=std_logic lab=NBST}
C {devices/lab_pin.sym} -1120 460 0 0 {name=l16 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} -1080 460 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1080 490 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -880 340 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {slows the boost release} -960 420 0 0 0.2 0.2 {}
T {so the amplifier stays balanced} -960 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -880 370 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -740 260 0 0 {name=IBP W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {boost inverter for the load switches,} -760 170 0 0 0.2 0.2 {}
T {L >= 0.35 for power-down leakage} -760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -740 360 0 0 {name=IBN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {boost inverter} -760 410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -720 230 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -720 260 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -720 360 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -720 390 0 1 {name=l23 sig_type=std_logic lab=VSS}
N -780 260 -780 310 {lab=BSTB}
N -780 310 -780 360 {lab=BSTB}
N -780 260 -760 260 {lab=BSTB}
N -780 360 -760 360 {lab=BSTB}
N -720 290 -720 310 {lab=BST}
N -720 310 -720 330 {lab=BST}
N -720 310 -640 310 {lab=BST}
C {devices/lab_pin.sym} -640 310 0 1 {name=l24 sig_type=std_logic lab=BST}
T {bias input and tail} -700 -680 0 0 0.3 0.3 {}
N -700 -340 -620 -340 {lab=IB}
N -620 -340 -520 -340 {lab=IB}
N -520 -340 -460 -340 {lab=IB}
N -460 -340 -460 -400 {lab=IB}
N -460 -400 -460 -460 {lab=IB}
N -480 -400 -460 -400 {lab=IB}
N -460 -460 -340 -460 {lab=IB}
N -340 -460 -140 -460 {lab=IB}
C {devices/lab_pin.sym} -400 -460 0 0 {name=l25 sig_type=std_logic lab=IB}
C {sky130_fd_pr/pfet_01v8.sym} -640 -400 0 0 {name=MBU W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {parks the tail gates} -700 -500 0 0 0.2 0.2 {}
T {at VDD in power-down} -700 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -660 -400 0 0 {name=l26 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} -620 -430 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -620 -400 0 1 {name=l28 sig_type=std_logic lab=VDD}
N -620 -370 -620 -340 {lab=IB}
C {sky130_fd_pr/pfet_01v8.sym} -500 -400 0 1 {name=MB W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {diode for the 0.25 uA IB sink} -560 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -520 -430 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -520 -400 0 0 {name=l30 sig_type=std_logic lab=VDD}
N -520 -370 -520 -340 {lab=IB}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=MT W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {normal tail, 1 uA} -320 -520 0 0 0.2 0.2 {}
N -340 -460 -340 -400 {lab=IB}
N -340 -400 -320 -400 {lab=IB}
C {devices/lab_pin.sym} -280 -430 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 -400 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 -400 0 0 {name=MBT W=24 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {boost tail, 3 uA more} -40 -410 0 0 0.2 0.2 {}
N -140 -460 -140 -400 {lab=IB}
N -140 -400 -120 -400 {lab=IB}
C {devices/lab_pin.sym} -80 -400 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 -520 0 0 {name=MBS W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {boost switch, closed while RSTSW is high out of power-down} -40 -620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -120 -520 0 0 {name=l34 sig_type=std_logic lab=BSTB}
C {devices/lab_pin.sym} -80 -550 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 -520 0 1 {name=l36 sig_type=std_logic lab=VDD}
N -80 -490 -80 -430 {lab=BSRC}
C {devices/lab_pin.sym} -80 -460 0 1 {name=l37 sig_type=std_logic lab=BSRC}
N -280 -370 -280 -330 {lab=TAIL}
N -80 -370 -80 -330 {lab=TAIL}
N -280 -330 -180 -330 {lab=TAIL}
N -180 -330 -80 -330 {lab=TAIL}
N -180 -330 -180 -290 {lab=TAIL}
C {devices/lab_pin.sym} -230 -330 0 0 {name=l38 sig_type=std_logic lab=TAIL}
T {V-to-I amplifier} -700 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -280 -260 0 0 {name=M1 W=16 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {sensing input, lvt for 0.6 V inputs, body at VDD lifts TAIL for output swing,} -700 -150 0 0 0.2 0.2 {}
T {64 um2 for the DAC gain error, its ISET pole eased in boost by XRB} -700 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -260 0 1 {name=M2 W=16 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {reference input, matches XM1} 20 -300 0 0 0.2 0.2 {}
N -700 -260 -300 -260 {lab=ISENSE}
N -80 -260 0 -260 {lab=VREFA}
C {devices/lab_pin.sym} -260 -260 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -120 -260 0 0 {name=l40 sig_type=std_logic lab=VDD}
N -260 -290 -180 -290 {lab=TAIL}
N -180 -290 -120 -290 {lab=TAIL}
N -260 -230 -260 -170 {lab=NM}
N -260 -170 -260 -130 {lab=NM}
N -380 -170 -340 -170 {lab=NM}
N -340 -170 -260 -170 {lab=NM}
N -260 -170 -190 -170 {lab=NM}
N -190 -170 -190 -100 {lab=NM}
N -220 -100 -190 -100 {lab=NM}
N -190 -100 -160 -100 {lab=NM}
N -380 -170 -380 -130 {lab=NM}
N -340 -170 -340 -100 {lab=NM}
C {devices/lab_pin.sym} -300 -170 0 0 {name=l41 sig_type=std_logic lab=NM}
C {sky130_fd_pr/nfet_01v8.sym} -240 -100 0 1 {name=M3 W=1.2 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror load diode, long and narrow so its VGS at half the tail} -700 40 0 0 0.2 0.2 {}
T {sits near the gate line and the pair drains balance} -700 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 -100 0 0 {name=M4 W=1.2 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror load output, drives the gate line, matches XM3} -200 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -260 -100 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -260 -70 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 -100 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 -70 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -360 -100 0 1 {name=M3B W=3.6 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {boost load diode, three times XM3 for the 3 uA boost tail} -700 -40 0 0 0.2 0.2 {}
T {so NM keeps its level and the pair its headroom} -700 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 -100 0 0 {name=l46 sig_type=std_logic lab=VSS}
N -380 -70 -380 -40 {lab=S3B}
C {devices/lab_pin.sym} -380 -55 0 0 {name=l47 sig_type=std_logic lab=S3B}
C {sky130_fd_pr/nfet_01v8.sym} -400 -10 0 0 {name=S3B W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {boost load switch, wide for a small drop} -560 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -420 -10 0 0 {name=l48 sig_type=std_logic lab=BST}
C {devices/lab_pin.sym} -380 -10 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 20 0 1 {name=l50 sig_type=std_logic lab=VSS}
N -120 -230 -120 -180 {lab=GL}
N -120 -180 -120 -130 {lab=GL}
N -120 -180 0 -180 {lab=GL}
N 0 -180 0 -130 {lab=GL}
N 0 -180 380 -180 {lab=GL}
N 380 -180 480 -180 {lab=GL}
N 480 -180 640 -180 {lab=GL}
C {devices/lab_pin.sym} 640 -180 0 1 {name=l51 sig_type=std_logic lab=GL}
C {sky130_fd_pr/nfet_01v8.sym} -20 -100 0 0 {name=M4B W=3.6 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {boost load output, matches XM3B} 40 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l52 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l53 sig_type=std_logic lab=VSS}
N 0 -70 0 -40 {lab=S4B}
C {devices/lab_pin.sym} 0 -55 0 1 {name=l54 sig_type=std_logic lab=S4B}
C {sky130_fd_pr/nfet_01v8.sym} -20 -10 0 0 {name=S4B W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {boost load switch, matches XS3B} 40 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 -10 0 0 {name=l55 sig_type=std_logic lab=BST}
C {devices/lab_pin.sym} 0 -10 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 20 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 -150 0 0 {name=MGL W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the gate line low in power-down} 300 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 -150 0 0 {name=l58 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 380 -150 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -120 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 480 -150 0 0 {name=C_wgl value=80f m=1}
T {wire estimate, gate line} 440 -60 0 0 0.2 0.2 {}
T {across 24 units of 144 um2} 440 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -120 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {cascode gate bias} 200 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -620 0 0 {name=MCP W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.25 uA into the cascode bias, fast enough} 360 -680 0 0 0.2 0.2 {}
T {to charge the cascode gates in wake-up} 360 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 -620 0 0 {name=l62 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -620 0 1 {name=l64 sig_type=std_logic lab=VDD}
N 320 -590 320 -560 {lab=VC}
N 320 -560 320 -530 {lab=VC}
N 260 -560 320 -560 {lab=VC}
N 260 -560 260 -500 {lab=VC}
N 260 -500 260 -420 {lab=VC}
N 260 -500 280 -500 {lab=VC}
N 260 -420 280 -420 {lab=VC}
N 320 -560 440 -560 {lab=VC}
N 440 -560 640 -560 {lab=VC}
C {devices/lab_pin.sym} 640 -560 0 1 {name=l65 sig_type=std_logic lab=VC}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=MCD W=13.44 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode replica, same density as the cascodes} 360 -520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 320 -470 320 -450 {lab=VX}
C {devices/lab_pin.sym} 320 -460 0 0 {name=l67 sig_type=std_logic lab=VX}
C {sky130_fd_pr/nfet_01v8.sym} 300 -420 0 0 {name=MCB W=0.42 L=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sets the unit drain level below the replica} 360 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 -530 0 0 {name=MCZ W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {grounds the cascode bias in power-down} 480 -600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -530 0 0 {name=l70 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 440 -530 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -500 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {reference units into ISET, boost compensation} 700 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MR_A[7:0] W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reference units, 125 nA, four in series} 930 80 0 0 0.2 0.2 {}
T {for 144 um2 of gate} 930 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 180 0 0 {name=MR_B[7:0] W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {second series device, same size} 930 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=MR_C[7:0] W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {third series device, same size} 930 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 340 0 0 {name=MR_D[7:0] W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fourth series device, same size} 930 330 0 0 0.2 0.2 {}
N 760 60 760 100 {lab=GL}
N 760 100 760 180 {lab=GL}
N 760 180 760 260 {lab=GL}
N 760 260 760 340 {lab=GL}
N 760 100 780 100 {lab=GL}
N 760 180 780 180 {lab=GL}
N 760 260 780 260 {lab=GL}
N 760 340 780 340 {lab=GL}
C {devices/lab_pin.sym} 760 60 0 0 {name=l11 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 820 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 180 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 260 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 340 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 370 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 820 130 820 150 {lab=RS1[7:0]}
N 820 210 820 230 {lab=RS2[7:0]}
N 820 290 820 310 {lab=RS3[7:0]}
C {devices/lab_pin.sym} 820 140 0 0 {name=l17 sig_type=std_logic lab=RS1[7:0]}
C {devices/lab_pin.sym} 820 220 0 0 {name=l18 sig_type=std_logic lab=RS2[7:0]}
C {devices/lab_pin.sym} 820 300 0 0 {name=l19 sig_type=std_logic lab=RS3[7:0]}
N 820 -10 820 70 {lab=DR}
C {devices/lab_pin.sym} 820 30 0 0 {name=l110 sig_type=std_logic lab=DR}
C {sky130_fd_pr/nfet_01v8.sym} 800 -40 0 0 {name=MRC W=53.76 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reference cascode, 8 unit densities} 930 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -40 0 0 {name=l21 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 820 -40 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 820 -70 820 -120 {lab=ISET}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l23 sig_type=std_logic lab=ISET}
N 820 -120 820 -300 {lab=ISET}
N 820 -300 880 -300 {lab=ISET}
N 880 -300 940 -300 {lab=ISET}
N 940 -300 1040 -300 {lab=ISET}
N 880 -660 880 -300 {lab=ISET}
C {devices/capa.sym} 940 -270 0 0 {name=C_wiset value=10f m=1}
T {wire estimate} 900 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 940 -240 0 0 {name=l3a sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -270 0 0 {name=SWB W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {boost compensation switch, both ends sit at 0.6 V} 1100 -300 0 0 0.2 0.2 {}
T {so it neither leaks nor kicks} 1100 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l3b sig_type=std_logic lab=BST}
C {devices/lab_pin.sym} 1040 -270 0 1 {name=l3c sig_type=std_logic lab=VSS}
N 1040 -240 1040 -220 {lab=RBX}
C {devices/lab_pin.sym} 1040 -230 0 0 {name=l3d sig_type=std_logic lab=RBX}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 -190 2 0 {name=RB L=44 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {250 kOhm, half of Rset, in the same poly: in boost it cuts the ISET node's impedance threefold,} 1100 -200 0 0 0.2 0.2 {}
T {so the ISET pole rises and the loop crosses near its normal frequency} 1100 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 -190 0 1 {name=l3e sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 -160 0 0 {name=l3f sig_type=std_logic lab=VREFA}
T {binary units, bits 7 to 4} 1300 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MU7_A[7:0] W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 7 units, eight} 1430 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 180 0 0 {name=MU7_B[7:0] W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {second series device, same size} 1430 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 260 0 0 {name=MU7_C[7:0] W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {third series device, same size} 1430 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 340 0 0 {name=MU7_D[7:0] W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fourth series device, same size} 1430 330 0 0 0.2 0.2 {}
N 1260 60 1260 100 {lab=GL}
N 1260 100 1260 180 {lab=GL}
N 1260 180 1260 260 {lab=GL}
N 1260 260 1260 340 {lab=GL}
N 1260 100 1280 100 {lab=GL}
N 1260 180 1280 180 {lab=GL}
N 1260 260 1280 260 {lab=GL}
N 1260 340 1280 340 {lab=GL}
C {devices/lab_pin.sym} 1260 60 0 0 {name=l41 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 340 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 1320 130 1320 150 {lab=U7S1[7:0]}
N 1320 210 1320 230 {lab=U7S2[7:0]}
N 1320 290 1320 310 {lab=U7S3[7:0]}
C {devices/lab_pin.sym} 1320 140 0 0 {name=l47 sig_type=std_logic lab=U7S1[7:0]}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l48 sig_type=std_logic lab=U7S2[7:0]}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l49 sig_type=std_logic lab=U7S3[7:0]}
N 1320 -10 1320 70 {lab=D7}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l410 sig_type=std_logic lab=D7}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -40 0 0 {name=MC7 W=53.76 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 7 cascode} 1430 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 -40 0 0 {name=l51 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1320 -40 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 1320 -70 1320 -120 {lab=O[7]}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l53 sig_type=std_logic lab=O[7]}
C {sky130_fd_pr/nfet_01v8.sym} 1750 100 0 0 {name=MU6_A[3:0] W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 6 units, four} 1880 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 180 0 0 {name=MU6_B[3:0] W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {second series device, same size} 1880 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 260 0 0 {name=MU6_C[3:0] W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {third series device, same size} 1880 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 340 0 0 {name=MU6_D[3:0] W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fourth series device, same size} 1880 330 0 0 0.2 0.2 {}
N 1710 60 1710 100 {lab=GL}
N 1710 100 1710 180 {lab=GL}
N 1710 180 1710 260 {lab=GL}
N 1710 260 1710 340 {lab=GL}
N 1710 100 1730 100 {lab=GL}
N 1710 180 1730 180 {lab=GL}
N 1710 260 1730 260 {lab=GL}
N 1710 340 1730 340 {lab=GL}
C {devices/lab_pin.sym} 1710 60 0 0 {name=l61 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 1770 100 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1770 180 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1770 260 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1770 340 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1770 370 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 1770 130 1770 150 {lab=U6S1[3:0]}
N 1770 210 1770 230 {lab=U6S2[3:0]}
N 1770 290 1770 310 {lab=U6S3[3:0]}
C {devices/lab_pin.sym} 1770 140 0 0 {name=l67 sig_type=std_logic lab=U6S1[3:0]}
C {devices/lab_pin.sym} 1770 220 0 0 {name=l68 sig_type=std_logic lab=U6S2[3:0]}
C {devices/lab_pin.sym} 1770 300 0 0 {name=l69 sig_type=std_logic lab=U6S3[3:0]}
N 1770 -10 1770 70 {lab=D6}
C {devices/lab_pin.sym} 1770 30 0 0 {name=l610 sig_type=std_logic lab=D6}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -40 0 0 {name=MC6 W=26.88 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 6 cascode} 1880 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1730 -40 0 0 {name=l71 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1770 -40 0 1 {name=l72 sig_type=std_logic lab=VSS}
N 1770 -70 1770 -120 {lab=O[6]}
C {devices/lab_pin.sym} 1770 -120 0 1 {name=l73 sig_type=std_logic lab=O[6]}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MU5_A[1:0] W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 5 units, two} 2330 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 180 0 0 {name=MU5_B[1:0] W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {second series device, same size} 2330 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 260 0 0 {name=MU5_C[1:0] W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {third series device, same size} 2330 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 340 0 0 {name=MU5_D[1:0] W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fourth series device, same size} 2330 330 0 0 0.2 0.2 {}
N 2160 60 2160 100 {lab=GL}
N 2160 100 2160 180 {lab=GL}
N 2160 180 2160 260 {lab=GL}
N 2160 260 2160 340 {lab=GL}
N 2160 100 2180 100 {lab=GL}
N 2160 180 2180 180 {lab=GL}
N 2160 260 2180 260 {lab=GL}
N 2160 340 2180 340 {lab=GL}
C {devices/lab_pin.sym} 2160 60 0 0 {name=l81 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 180 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 260 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 340 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l86 sig_type=std_logic lab=VSS}
N 2220 130 2220 150 {lab=U5S1[1:0]}
N 2220 210 2220 230 {lab=U5S2[1:0]}
N 2220 290 2220 310 {lab=U5S3[1:0]}
C {devices/lab_pin.sym} 2220 140 0 0 {name=l87 sig_type=std_logic lab=U5S1[1:0]}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l88 sig_type=std_logic lab=U5S2[1:0]}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l89 sig_type=std_logic lab=U5S3[1:0]}
N 2220 -10 2220 70 {lab=D5}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l810 sig_type=std_logic lab=D5}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -40 0 0 {name=MC5 W=13.44 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 5 cascode} 2330 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 -40 0 0 {name=l91 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 2220 -40 0 1 {name=l92 sig_type=std_logic lab=VSS}
N 2220 -70 2220 -120 {lab=O[5]}
C {devices/lab_pin.sym} 2220 -120 0 1 {name=l93 sig_type=std_logic lab=O[5]}
C {sky130_fd_pr/nfet_01v8.sym} 2650 100 0 0 {name=MU4_A W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 4 unit} 2780 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2650 180 0 0 {name=MU4_B W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {second series device, same size} 2780 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2650 260 0 0 {name=MU4_C W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {third series device, same size} 2780 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2650 340 0 0 {name=MU4_D W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fourth series device, same size} 2780 330 0 0 0.2 0.2 {}
N 2610 60 2610 100 {lab=GL}
N 2610 100 2610 180 {lab=GL}
N 2610 180 2610 260 {lab=GL}
N 2610 260 2610 340 {lab=GL}
N 2610 100 2630 100 {lab=GL}
N 2610 180 2630 180 {lab=GL}
N 2610 260 2630 260 {lab=GL}
N 2610 340 2630 340 {lab=GL}
C {devices/lab_pin.sym} 2610 60 0 0 {name=la1 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} 2670 100 0 1 {name=la2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2670 180 0 1 {name=la3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2670 260 0 1 {name=la4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2670 340 0 1 {name=la5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2670 370 0 1 {name=la6 sig_type=std_logic lab=VSS}
N 2670 130 2670 150 {lab=U4S1}
N 2670 210 2670 230 {lab=U4S2}
N 2670 290 2670 310 {lab=U4S3}
C {devices/lab_pin.sym} 2670 140 0 0 {name=la7 sig_type=std_logic lab=U4S1}
C {devices/lab_pin.sym} 2670 220 0 0 {name=la8 sig_type=std_logic lab=U4S2}
C {devices/lab_pin.sym} 2670 300 0 0 {name=la9 sig_type=std_logic lab=U4S3}
N 2670 -10 2670 70 {lab=D4}
C {devices/lab_pin.sym} 2670 30 0 0 {name=la10 sig_type=std_logic lab=D4}
C {sky130_fd_pr/nfet_01v8.sym} 2650 -40 0 0 {name=MC4 W=6.72 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 4 cascode} 2780 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2630 -40 0 0 {name=lb1 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 2670 -40 0 1 {name=lb2 sig_type=std_logic lab=VSS}
N 2670 -70 2670 -120 {lab=O[4]}
C {devices/lab_pin.sym} 2670 -120 0 1 {name=lb3 sig_type=std_logic lab=O[4]}
T {split unit, bits 3 to 0} -100 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 1100 0 0 {name=MUS_A W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {split unit} 30 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 1180 0 0 {name=MUS_B W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {second series device, same size} 30 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 1260 0 0 {name=MUS_C W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {third series device, same size} 30 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 1340 0 0 {name=MUS_D W=1.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fourth series device, same size} 30 1330 0 0 0.2 0.2 {}
N -140 1060 -140 1100 {lab=GL}
N -140 1100 -140 1180 {lab=GL}
N -140 1180 -140 1260 {lab=GL}
N -140 1260 -140 1340 {lab=GL}
N -140 1100 -120 1100 {lab=GL}
N -140 1180 -120 1180 {lab=GL}
N -140 1260 -120 1260 {lab=GL}
N -140 1340 -120 1340 {lab=GL}
C {devices/lab_pin.sym} -140 1060 0 0 {name=lc1 sig_type=std_logic lab=GL}
C {devices/lab_pin.sym} -80 1100 0 1 {name=lc2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 1180 0 1 {name=lc3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 1260 0 1 {name=lc4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 1340 0 1 {name=lc5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 1370 0 1 {name=lc6 sig_type=std_logic lab=VSS}
N -80 1130 -80 1150 {lab=USS1}
N -80 1210 -80 1230 {lab=USS2}
N -80 1290 -80 1310 {lab=USS3}
C {devices/lab_pin.sym} -80 1140 0 0 {name=lc7 sig_type=std_logic lab=USS1}
C {devices/lab_pin.sym} -80 1220 0 0 {name=lc8 sig_type=std_logic lab=USS2}
C {devices/lab_pin.sym} -80 1300 0 0 {name=lc9 sig_type=std_logic lab=USS3}
N -80 990 -80 1070 {lab=DS}
C {devices/lab_pin.sym} -80 1030 0 0 {name=lc10 sig_type=std_logic lab=DS}
N -80 990 70 990 {lab=DS}
N 70 990 220 990 {lab=DS}
N 220 990 370 990 {lab=DS}
N 370 990 520 990 {lab=DS}
C {sky130_fd_pr/nfet_01v8.sym} -100 960 0 0 {name=MS3[7:0] W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {split devices,} -120 830 0 0 0.2 0.2 {}
T {1/16 unit, bit 3} -120 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 930 0 1 {name=l200 sig_type=std_logic lab=O[3]}
C {devices/lab_pin.sym} -120 960 0 0 {name=l201 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} -80 960 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 50 960 0 0 {name=MS2[3:0] W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {split devices,} 30 830 0 0 0.2 0.2 {}
T {1/16 unit, bit 2} 30 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 70 930 0 1 {name=l203 sig_type=std_logic lab=O[2]}
C {devices/lab_pin.sym} 30 960 0 0 {name=l204 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 70 960 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=MS1[1:0] W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {split devices,} 180 830 0 0 0.2 0.2 {}
T {1/16 unit, bit 1} 180 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 930 0 1 {name=l206 sig_type=std_logic lab=O[1]}
C {devices/lab_pin.sym} 180 960 0 0 {name=l207 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 220 960 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 350 960 0 0 {name=MS0 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {split device,} 330 830 0 0 0.2 0.2 {}
T {1/16 unit, bit 0} 330 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 370 930 0 1 {name=l209 sig_type=std_logic lab=O[0]}
C {devices/lab_pin.sym} 330 960 0 0 {name=l210 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 370 960 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 960 0 0 {name=MSD W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {split device, 1/16 unit,} 480 830 0 0 0.2 0.2 {}
T {always to DUMP} 480 850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 930 0 1 {name=l212 sig_type=std_logic lab=VREFA}
C {devices/lab_pin.sym} 480 960 0 0 {name=l213 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 520 960 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {bit drivers and steering} 1400 740 0 0 0.3 0.3 {}
N 780 1250 860 1250 {lab=ZA7,ZA6,ZA5,ZA4,ZA3,ZA2,ZA1,ZA0}
C {devices/lab_pin.sym} 780 1250 0 0 {name=l215 sig_type=std_logic lab=ZA7,ZA6,ZA5,ZA4,ZA3,ZA2,ZA1,ZA0}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=IZP[7:0] W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bit drivers,} 800 1100 0 0 0.2 0.2 {}
T {L >= 0.35 for power-down leakage} 800 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=IZN[7:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit drivers} 840 1360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l219 sig_type=std_logic lab=VSS}
N 860 1200 860 1250 {lab=ZA7,ZA6,ZA5,ZA4,ZA3,ZA2,ZA1,ZA0}
N 860 1250 860 1300 {lab=ZA7,ZA6,ZA5,ZA4,ZA3,ZA2,ZA1,ZA0}
N 860 1200 880 1200 {lab=ZA7,ZA6,ZA5,ZA4,ZA3,ZA2,ZA1,ZA0}
N 860 1300 880 1300 {lab=ZA7,ZA6,ZA5,ZA4,ZA3,ZA2,ZA1,ZA0}
N 920 1230 920 1250 {lab=ZB[7:0]}
N 920 1250 920 1270 {lab=ZB[7:0]}
N 920 1250 1060 1250 {lab=ZB[7:0]}
C {devices/lab_pin.sym} 1000 1250 0 1 {name=l220 sig_type=std_logic lab=ZB[7:0]}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1200 0 0 {name=ITP[7:0] W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bit drivers,} 1060 1060 0 0 0.2 0.2 {}
T {L >= 0.35 for power-down leakage} 1060 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1300 0 0 {name=ITN[7:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit drivers} 1060 1390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 1170 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 1200 0 1 {name=l222 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 1300 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 1330 0 1 {name=l224 sig_type=std_logic lab=VSS}
N 1060 1200 1060 1250 {lab=ZB[7:0]}
N 1060 1250 1060 1300 {lab=ZB[7:0]}
N 1060 1200 1080 1200 {lab=ZB[7:0]}
N 1060 1300 1080 1300 {lab=ZB[7:0]}
N 1120 1230 1120 1250 {lab=ZT[7:0]}
N 1120 1250 1120 1270 {lab=ZT[7:0]}
N 1120 1250 1240 1250 {lab=ZT[7:0]}
C {devices/lab_pin.sym} 1240 1250 0 1 {name=l225 sig_type=std_logic lab=ZT[7:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1170 0 0 {name=SWD[7:0] W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switches to DUMP} 1640 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1170 0 0 {name=SWS[7:0] W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switches to SUM,} 2060 1170 0 0 0.2 0.2 {}
T {standard Vt for hot leakage} 2060 1190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 1170 0 0 {name=l226 sig_type=std_logic lab=ZB[7:0]}
C {devices/lab_pin.sym} 1980 1170 0 0 {name=l227 sig_type=std_logic lab=ZT[7:0]}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l229 sig_type=std_logic lab=VSS}
N 1820 1200 1820 1240 {lab=O[7:0]}
N 2020 1200 2020 1240 {lab=O[7:0]}
N 1820 1240 1920 1240 {lab=O[7:0]}
N 1920 1240 2020 1240 {lab=O[7:0]}
N 1920 1240 1920 1300 {lab=O[7:0]}
C {devices/lab_pin.sym} 1920 1300 0 0 {name=l230 sig_type=std_logic lab=O[7:0]}
N 1820 1140 1820 1080 {lab=VREFA}
C {devices/lab_pin.sym} 1820 1080 0 0 {name=l231 sig_type=std_logic lab=VREFA}
N 2020 1140 2020 1080 {lab=SUM}
N 2020 1080 2100 1080 {lab=SUM}
N 2100 1080 2180 1080 {lab=SUM}
T {wire loads} 1600 880 0 0 0.3 0.3 {}
C {devices/capa.sym} 2100 1110 0 0 {name=C_wsum value=20f m=1}
T {wire estimate} 2140 1120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 1140 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1680 1000 0 0 {name=C_wdump value=20f m=1}
T {wire estimate} 1720 1010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 970 0 0 {name=l233 sig_type=std_logic lab=VREFA}
C {devices/lab_pin.sym} 1680 1030 0 0 {name=l234 sig_type=std_logic lab=VSS}
