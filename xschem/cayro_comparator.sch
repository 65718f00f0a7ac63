v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cayro_comparator (drawn from a netlist by tools/spice2sch.py)} 0 -260 0 0 0.5 0.5 {}
T {clock buffer} 0 -220 0 0 0.25 0.25 {}
T {latch} 0 -200 0 0 0.25 0.25 {}
T {set-reset latch} 0 -180 0 0 0.25 0.25 {}
T {reference input} 0 -160 0 0 0.25 0.25 {}
T {wire estimates} 0 -140 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 140 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 200 0 0 {name=p3 lab=CLKC}
C {devices/ipin.sym} -200 230 0 0 {name=p4 lab=INP}
C {devices/iopin.sym} -200 260 0 0 {name=p5 lab=VREFA}
C {devices/ipin.sym} -200 290 0 0 {name=p6 lab=TOPRST}
C {devices/opin.sym} -200 320 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MPc1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l1 lab=CK1}
C {devices/lab_pin.sym} 180 260 0 0 {name=l2 lab=CLKC}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 260 0 1 {name=l4 lab=VDD}
T {small input load, L 0.35 for low leakage} 270 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 260 0 0 {name=MNc1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 230 0 1 {name=l5 lab=CK1}
C {devices/lab_pin.sym} 600 260 0 0 {name=l6 lab=CLKC}
C {devices/lab_pin.sym} 640 290 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 640 260 0 1 {name=l8 lab=VSS}
T {small input load} 690 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=MPc2 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l9 lab=CK2}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l10 lab=CK1}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l12 lab=VDD}
T {taper, L 0.35 for low leakage} 1110 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 260 0 0 {name=MNc2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l13 lab=CK2}
C {devices/lab_pin.sym} 1440 260 0 0 {name=l14 lab=CK1}
C {devices/lab_pin.sym} 1480 290 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1480 260 0 1 {name=l16 lab=VSS}
T {taper} 1530 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 260 0 0 {name=MPc3 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 290 0 1 {name=l17 lab=CKB}
C {devices/lab_pin.sym} 1860 260 0 0 {name=l18 lab=CK2}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1900 260 0 1 {name=l20 lab=VDD}
T {drives tail and four reset gates, L 0.35 for low leakage} 1950 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 260 0 0 {name=MNc3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l21 lab=CKB}
C {devices/lab_pin.sym} 2280 260 0 0 {name=l22 lab=CK2}
C {devices/lab_pin.sym} 2320 290 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2320 260 0 1 {name=l24 lab=VSS}
T {drives tail and four reset gates} 2370 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 460 0 0 {name=Mtail W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 1 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} 180 460 0 0 {name=l26 lab=CKB}
C {devices/lab_pin.sym} 220 430 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 220 460 0 1 {name=l28 lab=VDD}
T {clocked tail, standard Vt and L 0.35 so it leaks nothing when idle} 270 420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 460 0 0 {name=Minp W=12 L=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 490 0 1 {name=l29 lab=XP}
C {devices/lab_pin.sym} 600 460 0 0 {name=l30 lab=INP}
C {devices/lab_pin.sym} 640 430 0 1 {name=l31 lab=TAIL}
C {devices/lab_pin.sym} 640 460 0 1 {name=l32 lab=VDD}
T {input pair, 36 um2 for about 1.8 mV offset sigma, lvt for 0.6 V inputs} 690 420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 460 0 0 {name=Minn W=12 L=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l33 lab=XN}
C {devices/lab_pin.sym} 1020 460 0 0 {name=l34 lab=INN}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 1060 460 0 1 {name=l36 lab=VDD}
T {input pair, 36 um2 for about 1.8 mV offset sigma, lvt for 0.6 V inputs} 1110 420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 460 0 0 {name=Mcpp W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 490 0 1 {name=l37 lab=OUTM}
C {devices/lab_pin.sym} 1440 460 0 0 {name=l38 lab=OUTP}
C {devices/lab_pin.sym} 1480 430 0 1 {name=l39 lab=XP}
C {devices/lab_pin.sym} 1480 460 0 1 {name=l40 lab=VDD}
T {cross-coupled PMOS, L 0.35 for matching and leakage} 1530 420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 460 0 0 {name=Mcpn W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 490 0 1 {name=l41 lab=OUTP}
C {devices/lab_pin.sym} 1860 460 0 0 {name=l42 lab=OUTM}
C {devices/lab_pin.sym} 1900 430 0 1 {name=l43 lab=XN}
C {devices/lab_pin.sym} 1900 460 0 1 {name=l44 lab=VDD}
T {cross-coupled PMOS, L 0.35 for matching and leakage} 1950 420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 460 0 0 {name=Mcnp W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l45 lab=OUTM}
C {devices/lab_pin.sym} 2280 460 0 0 {name=l46 lab=OUTP}
C {devices/lab_pin.sym} 2320 490 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2320 460 0 1 {name=l48 lab=VSS}
T {cross-coupled NMOS, L 0.3 for matching} 2370 420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 660 0 0 {name=Mcnn W=1 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 1 {name=l49 lab=OUTP}
C {devices/lab_pin.sym} 180 660 0 0 {name=l50 lab=OUTM}
C {devices/lab_pin.sym} 220 690 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 220 660 0 1 {name=l52 lab=VSS}
T {cross-coupled NMOS, L 0.3 for matching} 270 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 660 0 0 {name=Mrop W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 630 0 1 {name=l53 lab=OUTM}
C {devices/lab_pin.sym} 600 660 0 0 {name=l54 lab=CKB}
C {devices/lab_pin.sym} 640 690 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 640 660 0 1 {name=l56 lab=VSS}
T {output reset, minimum} 690 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=Mron W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l57 lab=OUTP}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l58 lab=CKB}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1060 660 0 1 {name=l60 lab=VSS}
T {output reset, minimum} 1110 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 660 0 0 {name=Mrxp W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 630 0 1 {name=l61 lab=XP}
C {devices/lab_pin.sym} 1440 660 0 0 {name=l62 lab=CKB}
C {devices/lab_pin.sym} 1480 690 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1480 660 0 1 {name=l64 lab=VSS}
T {input drain reset, minimum} 1530 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 660 0 0 {name=Mrxn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 630 0 1 {name=l65 lab=XN}
C {devices/lab_pin.sym} 1860 660 0 0 {name=l66 lab=CKB}
C {devices/lab_pin.sym} 1900 690 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1900 660 0 1 {name=l68 lab=VSS}
T {input drain reset, minimum} 1950 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 660 0 0 {name=MPsa W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 690 0 1 {name=l69 lab=QM}
C {devices/lab_pin.sym} 2280 660 0 0 {name=l70 lab=OUTM}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 2320 660 0 1 {name=l72 lab=VDD}
T {NOR, same load on both latch outputs} 2370 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 860 0 0 {name=MPsb W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 890 0 1 {name=l73 lab=Q}
C {devices/lab_pin.sym} 180 860 0 0 {name=l74 lab=QB}
C {devices/lab_pin.sym} 220 830 0 1 {name=l75 lab=QM}
C {devices/lab_pin.sym} 220 860 0 1 {name=l76 lab=VDD}
T {NOR, same load on both latch outputs} 270 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 860 0 0 {name=MNsa W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 830 0 1 {name=l77 lab=Q}
C {devices/lab_pin.sym} 600 860 0 0 {name=l78 lab=OUTM}
C {devices/lab_pin.sym} 640 890 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 640 860 0 1 {name=l80 lab=VSS}
T {NOR, minimum} 690 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 860 0 0 {name=MNsb W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l81 lab=Q}
C {devices/lab_pin.sym} 1020 860 0 0 {name=l82 lab=QB}
C {devices/lab_pin.sym} 1060 890 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1060 860 0 1 {name=l84 lab=VSS}
T {NOR, minimum} 1110 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 860 0 0 {name=MPra W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 890 0 1 {name=l85 lab=QBM}
C {devices/lab_pin.sym} 1440 860 0 0 {name=l86 lab=OUTP}
C {devices/lab_pin.sym} 1480 830 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1480 860 0 1 {name=l88 lab=VDD}
T {NOR, same load on both latch outputs} 1530 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 860 0 0 {name=MPrb W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 890 0 1 {name=l89 lab=QB}
C {devices/lab_pin.sym} 1860 860 0 0 {name=l90 lab=Q}
C {devices/lab_pin.sym} 1900 830 0 1 {name=l91 lab=QBM}
C {devices/lab_pin.sym} 1900 860 0 1 {name=l92 lab=VDD}
T {NOR, same load on both latch outputs} 1950 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 860 0 0 {name=MNra W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 830 0 1 {name=l93 lab=QB}
C {devices/lab_pin.sym} 2280 860 0 0 {name=l94 lab=OUTP}
C {devices/lab_pin.sym} 2320 890 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 2320 860 0 1 {name=l96 lab=VSS}
T {NOR, minimum} 2370 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1060 0 0 {name=MNrb W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l97 lab=QB}
C {devices/lab_pin.sym} 180 1060 0 0 {name=l98 lab=Q}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 220 1060 0 1 {name=l100 lab=VSS}
T {NOR, minimum} 270 1020 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1060 0 0 {name=MPo W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1090 0 1 {name=l101 lab=OUT}
C {devices/lab_pin.sym} 600 1060 0 0 {name=l102 lab=QB}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 640 1060 0 1 {name=l104 lab=VDD}
T {output driver, L 0.35 for low leakage} 690 1020 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1060 0 0 {name=MNo W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l105 lab=OUT}
C {devices/lab_pin.sym} 1020 1060 0 0 {name=l106 lab=QB}
C {devices/lab_pin.sym} 1060 1090 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1060 1060 0 1 {name=l108 lab=VSS}
T {output driver} 1110 1020 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1060 0 0 {name=MPr1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1090 0 1 {name=l109 lab=RSTB}
C {devices/lab_pin.sym} 1440 1060 0 0 {name=l110 lab=TOPRST}
C {devices/lab_pin.sym} 1480 1030 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1480 1060 0 1 {name=l112 lab=VDD}
T {TOPRST buffer, L 0.35 for low leakage} 1530 1020 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1060 0 0 {name=MNr1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1030 0 1 {name=l113 lab=RSTB}
C {devices/lab_pin.sym} 1860 1060 0 0 {name=l114 lab=TOPRST}
C {devices/lab_pin.sym} 1900 1090 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1900 1060 0 1 {name=l116 lab=VSS}
T {TOPRST buffer} 1950 1020 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1060 0 0 {name=MPr2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1090 0 1 {name=l117 lab=RST}
C {devices/lab_pin.sym} 2280 1060 0 0 {name=l118 lab=RSTB}
C {devices/lab_pin.sym} 2320 1030 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 2320 1060 0 1 {name=l120 lab=VDD}
T {TOPRST driver, same as the capacitor DAC's} 2370 1020 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1260 0 0 {name=MNr2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l121 lab=RST}
C {devices/lab_pin.sym} 180 1260 0 0 {name=l122 lab=RSTB}
C {devices/lab_pin.sym} 220 1290 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 220 1260 0 1 {name=l124 lab=VSS}
T {TOPRST driver, same as the capacitor DAC's} 270 1220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1260 0 0 {name=Mrinn W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1230 0 1 {name=l125 lab=INN}
C {devices/lab_pin.sym} 600 1260 0 0 {name=l126 lab=RST}
C {devices/lab_pin.sym} 640 1290 0 1 {name=l127 lab=VREFA}
C {devices/lab_pin.sym} 640 1260 0 1 {name=l128 lab=VSS}
T {copy of the TOP reset switch so injection is common mode} 690 1220 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1260 0 0 {name=Cinn model=cap_mim_m3_1 W=20.27 L=20.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1230 0 0 {name=l129 lab=INN}
C {devices/lab_pin.sym} 1040 1290 0 0 {name=l130 lab=VSS}
T {834 fF, equals 32 Cu plus the TOP wire less the INN wire} 1110 1220 0 0 0.18 0.18 {}
C {devices/capa.sym} 1460 1260 0 0 {name=C_winn value=5f m=1}
C {devices/lab_pin.sym} 1460 1230 0 0 {name=l131 lab=INN}
C {devices/lab_pin.sym} 1460 1290 0 0 {name=l132 lab=VSS}
T {wire estimate} 1530 1220 0 0 0.18 0.18 {}
C {devices/capa.sym} 1880 1260 0 0 {name=C_winp value=2f m=1}
C {devices/lab_pin.sym} 1880 1230 0 0 {name=l133 lab=INP}
C {devices/lab_pin.sym} 1880 1290 0 0 {name=l134 lab=VSS}
T {wire estimate} 1950 1220 0 0 0.18 0.18 {}
C {devices/capa.sym} 2300 1260 0 0 {name=C_woutp value=2f m=1}
C {devices/lab_pin.sym} 2300 1230 0 0 {name=l135 lab=OUTP}
C {devices/lab_pin.sym} 2300 1290 0 0 {name=l136 lab=VSS}
T {wire estimate} 2370 1220 0 0 0.18 0.18 {}
C {devices/capa.sym} 200 1460 0 0 {name=C_woutm value=2f m=1}
C {devices/lab_pin.sym} 200 1430 0 0 {name=l137 lab=OUTM}
C {devices/lab_pin.sym} 200 1490 0 0 {name=l138 lab=VSS}
T {wire estimate} 270 1420 0 0 0.18 0.18 {}
