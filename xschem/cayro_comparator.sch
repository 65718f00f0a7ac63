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
T {Clear Q while TOPRST is high. Without it a latch that never saw a strobe can sit at its} 0 -160 0 0 0.25 0.25 {}
T {symmetric point and draw tens of uA in power-down.} 0 -140 0 0 0.25 0.25 {}
T {reference input} 0 -120 0 0 0.25 0.25 {}
T {wire estimates} 0 -100 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 180 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 210 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 240 0 0 {name=p3 lab=CLKC}
C {devices/ipin.sym} -200 270 0 0 {name=p4 lab=INP}
C {devices/iopin.sym} -200 300 0 0 {name=p5 lab=VREFA}
C {devices/ipin.sym} -200 330 0 0 {name=p6 lab=TOPRST}
C {devices/opin.sym} -200 360 0 0 {name=p7 lab=OUT}
C {devices/ipin.sym} -200 390 0 0 {name=p8 lab=IBP}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MPc1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 1 {name=l1 lab=CK1}
C {devices/lab_pin.sym} 180 300 0 0 {name=l2 lab=CLKC}
C {devices/lab_pin.sym} 220 270 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 300 0 1 {name=l4 lab=VDD}
T {small input load, L 0.35 for low leakage} 270 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 300 0 0 {name=MNc1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 270 0 1 {name=l5 lab=CK1}
C {devices/lab_pin.sym} 600 300 0 0 {name=l6 lab=CLKC}
C {devices/lab_pin.sym} 640 330 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 640 300 0 1 {name=l8 lab=VSS}
T {small input load} 690 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 300 0 0 {name=MPc2 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l9 lab=CK2}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l10 lab=CK1}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1060 300 0 1 {name=l12 lab=VDD}
T {taper, L 0.35 for low leakage} 1110 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 300 0 0 {name=MNc2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 270 0 1 {name=l13 lab=CK2}
C {devices/lab_pin.sym} 1440 300 0 0 {name=l14 lab=CK1}
C {devices/lab_pin.sym} 1480 330 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1480 300 0 1 {name=l16 lab=VSS}
T {taper} 1530 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 300 0 0 {name=MPc3 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 330 0 1 {name=l17 lab=CKB}
C {devices/lab_pin.sym} 1860 300 0 0 {name=l18 lab=CK2}
C {devices/lab_pin.sym} 1900 270 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1900 300 0 1 {name=l20 lab=VDD}
T {drives tail and four reset gates, L 0.35 for low leakage} 1950 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=MNc3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 270 0 1 {name=l21 lab=CKB}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l22 lab=CK2}
C {devices/lab_pin.sym} 2320 330 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l24 lab=VSS}
T {drives tail and four reset gates} 2370 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=Mtail W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 530 0 1 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} 180 500 0 0 {name=l26 lab=CKB}
C {devices/lab_pin.sym} 220 470 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 220 500 0 1 {name=l28 lab=VDD}
T {latch tail, weak so the latch kicks the preamplifier outputs gently} 270 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 500 0 0 {name=Minp W=36 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 530 0 1 {name=l29 lab=PXP}
C {devices/lab_pin.sym} 600 500 0 0 {name=l30 lab=INP}
C {devices/lab_pin.sym} 640 470 0 1 {name=l31 lab=PTAIL}
C {devices/lab_pin.sym} 640 500 0 1 {name=l32 lab=VDD}
T {preamplifier pair, static, 144 um2 for 0.9 mV Vth sigma per device, W/L 9 for weak inversion and a gain near 5, lvt for 0.6 V inputs} 690 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 500 0 0 {name=Minn W=36 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 530 0 1 {name=l33 lab=PXN}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l34 lab=INN}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l35 lab=PTAIL}
C {devices/lab_pin.sym} 1060 500 0 1 {name=l36 lab=VDD}
T {preamplifier pair, static, 144 um2 for 0.9 mV Vth sigma per device, W/L 9 for weak inversion and a gain near 5, lvt for 0.6 V inputs} 1110 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 500 0 0 {name=Mcpp W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 530 0 1 {name=l37 lab=OUTM}
C {devices/lab_pin.sym} 1440 500 0 0 {name=l38 lab=OUTP}
C {devices/lab_pin.sym} 1480 470 0 1 {name=l39 lab=XP}
C {devices/lab_pin.sym} 1480 500 0 1 {name=l40 lab=VDD}
T {cross-coupled PMOS, 1 um2 for 5.9 mV Vth sigma, small once divided by the integration gain} 1530 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 500 0 0 {name=Mcpn W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 530 0 1 {name=l41 lab=OUTP}
C {devices/lab_pin.sym} 1860 500 0 0 {name=l42 lab=OUTM}
C {devices/lab_pin.sym} 1900 470 0 1 {name=l43 lab=XN}
C {devices/lab_pin.sym} 1900 500 0 1 {name=l44 lab=VDD}
T {cross-coupled PMOS, 1 um2 for 5.9 mV Vth sigma, small once divided by the integration gain} 1950 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 500 0 0 {name=Mcnp W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 470 0 1 {name=l45 lab=OUTM}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l46 lab=OUTP}
C {devices/lab_pin.sym} 2320 530 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2320 500 0 1 {name=l48 lab=VSS}
T {cross-coupled NMOS, 1 um2 for 3.4 mV Vth sigma} 2370 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=Mcnn W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l49 lab=OUTP}
C {devices/lab_pin.sym} 180 700 0 0 {name=l50 lab=OUTM}
C {devices/lab_pin.sym} 220 730 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 220 700 0 1 {name=l52 lab=VSS}
T {cross-coupled NMOS, 1 um2 for 3.4 mV Vth sigma} 270 660 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 700 0 0 {name=Mrop W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 670 0 1 {name=l53 lab=OUTM}
C {devices/lab_pin.sym} 600 700 0 0 {name=l54 lab=CKB}
C {devices/lab_pin.sym} 640 730 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 640 700 0 1 {name=l56 lab=VSS}
T {output reset, minimum} 690 660 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 700 0 0 {name=Mron W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l57 lab=OUTP}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l58 lab=CKB}
C {devices/lab_pin.sym} 1060 730 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1060 700 0 1 {name=l60 lab=VSS}
T {output reset, minimum} 1110 660 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 700 0 0 {name=Mrxp W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 670 0 1 {name=l61 lab=XP}
C {devices/lab_pin.sym} 1440 700 0 0 {name=l62 lab=CKB}
C {devices/lab_pin.sym} 1480 730 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1480 700 0 1 {name=l64 lab=VSS}
T {input drain reset, minimum} 1530 660 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 700 0 0 {name=Mrxn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 670 0 1 {name=l65 lab=XN}
C {devices/lab_pin.sym} 1860 700 0 0 {name=l66 lab=CKB}
C {devices/lab_pin.sym} 1900 730 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1900 700 0 1 {name=l68 lab=VSS}
T {input drain reset, minimum} 1950 660 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 700 0 0 {name=MPsr W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 730 0 1 {name=l69 lab=QR}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l70 lab=RST}
C {devices/lab_pin.sym} 2320 670 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 2320 700 0 1 {name=l72 lab=VDD}
T {clear input, L 0.35 for low leakage} 2370 660 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MPsa W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 1 {name=l73 lab=QM}
C {devices/lab_pin.sym} 180 900 0 0 {name=l74 lab=OUTM}
C {devices/lab_pin.sym} 220 870 0 1 {name=l75 lab=QR}
C {devices/lab_pin.sym} 220 900 0 1 {name=l76 lab=VDD}
T {NOR, same load on both latch outputs} 270 860 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 900 0 0 {name=MPsb W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 930 0 1 {name=l77 lab=Q}
C {devices/lab_pin.sym} 600 900 0 0 {name=l78 lab=QB}
C {devices/lab_pin.sym} 640 870 0 1 {name=l79 lab=QM}
C {devices/lab_pin.sym} 640 900 0 1 {name=l80 lab=VDD}
T {NOR, same load on both latch outputs} 690 860 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 900 0 0 {name=MNsa W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 870 0 1 {name=l81 lab=Q}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l82 lab=OUTM}
C {devices/lab_pin.sym} 1060 930 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1060 900 0 1 {name=l84 lab=VSS}
T {NOR, minimum} 1110 860 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 900 0 0 {name=MNsb W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 870 0 1 {name=l85 lab=Q}
C {devices/lab_pin.sym} 1440 900 0 0 {name=l86 lab=QB}
C {devices/lab_pin.sym} 1480 930 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1480 900 0 1 {name=l88 lab=VSS}
T {NOR, minimum} 1530 860 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 900 0 0 {name=MNsr W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 870 0 1 {name=l89 lab=Q}
C {devices/lab_pin.sym} 1860 900 0 0 {name=l90 lab=RST}
C {devices/lab_pin.sym} 1900 930 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1900 900 0 1 {name=l92 lab=VSS}
T {clear, minimum} 1950 860 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 900 0 0 {name=MPra W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 930 0 1 {name=l93 lab=QBM}
C {devices/lab_pin.sym} 2280 900 0 0 {name=l94 lab=OUTP}
C {devices/lab_pin.sym} 2320 870 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 2320 900 0 1 {name=l96 lab=VDD}
T {NOR, same load on both latch outputs} 2370 860 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MPrb W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l97 lab=QB}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l98 lab=Q}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l99 lab=QBM}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l100 lab=VDD}
T {NOR, same load on both latch outputs} 270 1060 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1100 0 0 {name=MNra W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1070 0 1 {name=l101 lab=QB}
C {devices/lab_pin.sym} 600 1100 0 0 {name=l102 lab=OUTP}
C {devices/lab_pin.sym} 640 1130 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 640 1100 0 1 {name=l104 lab=VSS}
T {NOR, minimum} 690 1060 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1100 0 0 {name=MNrb W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l105 lab=QB}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l106 lab=Q}
C {devices/lab_pin.sym} 1060 1130 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1060 1100 0 1 {name=l108 lab=VSS}
T {NOR, minimum} 1110 1060 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1100 0 0 {name=MPo W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1130 0 1 {name=l109 lab=OUT}
C {devices/lab_pin.sym} 1440 1100 0 0 {name=l110 lab=QB}
C {devices/lab_pin.sym} 1480 1070 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1480 1100 0 1 {name=l112 lab=VDD}
T {output driver, L 0.35 for low leakage} 1530 1060 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1100 0 0 {name=MNo W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1070 0 1 {name=l113 lab=OUT}
C {devices/lab_pin.sym} 1860 1100 0 0 {name=l114 lab=QB}
C {devices/lab_pin.sym} 1900 1130 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1900 1100 0 1 {name=l116 lab=VSS}
T {output driver} 1950 1060 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1100 0 0 {name=MPr1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1130 0 1 {name=l117 lab=RSTB}
C {devices/lab_pin.sym} 2280 1100 0 0 {name=l118 lab=TOPRST}
C {devices/lab_pin.sym} 2320 1070 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 2320 1100 0 1 {name=l120 lab=VDD}
T {TOPRST buffer, L 0.35 for low leakage} 2370 1060 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MNr1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l121 lab=RSTB}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l122 lab=TOPRST}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l124 lab=VSS}
T {TOPRST buffer} 270 1260 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1300 0 0 {name=MPr2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1330 0 1 {name=l125 lab=RST}
C {devices/lab_pin.sym} 600 1300 0 0 {name=l126 lab=RSTB}
C {devices/lab_pin.sym} 640 1270 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 640 1300 0 1 {name=l128 lab=VDD}
T {TOPRST driver, same as the capacitor DAC's} 690 1260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1300 0 0 {name=MNr2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1270 0 1 {name=l129 lab=RST}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l130 lab=RSTB}
C {devices/lab_pin.sym} 1060 1330 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1060 1300 0 1 {name=l132 lab=VSS}
T {TOPRST driver, same as the capacitor DAC's} 1110 1260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1300 0 0 {name=Mrinn W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1270 0 1 {name=l133 lab=INN}
C {devices/lab_pin.sym} 1440 1300 0 0 {name=l134 lab=RST}
C {devices/lab_pin.sym} 1480 1330 0 1 {name=l135 lab=VREFA}
C {devices/lab_pin.sym} 1480 1300 0 1 {name=l136 lab=VSS}
T {copy of the TOP reset switch so injection is common mode} 1530 1260 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1300 0 0 {name=Cinn model=cap_mim_m3_1 W=20.27 L=20.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1270 0 0 {name=l137 lab=INN}
C {devices/lab_pin.sym} 1880 1330 0 0 {name=l138 lab=VSS}
T {834 fF, equals 32 Cu plus the TOP wire less the INN wire} 1950 1260 0 0 0.18 0.18 {}
C {devices/capa.sym} 2300 1300 0 0 {name=C_winn value=5f m=1}
C {devices/lab_pin.sym} 2300 1270 0 0 {name=l139 lab=INN}
C {devices/lab_pin.sym} 2300 1330 0 0 {name=l140 lab=VSS}
T {wire estimate} 2370 1260 0 0 0.18 0.18 {}
C {devices/capa.sym} 200 1500 0 0 {name=C_winp value=2f m=1}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l141 lab=INP}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l142 lab=VSS}
T {wire estimate} 270 1460 0 0 0.18 0.18 {}
C {devices/capa.sym} 620 1500 0 0 {name=C_woutp value=2f m=1}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l143 lab=OUTP}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l144 lab=VSS}
T {wire estimate} 690 1460 0 0 0.18 0.18 {}
C {devices/capa.sym} 1040 1500 0 0 {name=C_woutm value=2f m=1}
C {devices/lab_pin.sym} 1040 1470 0 0 {name=l145 lab=OUTM}
C {devices/lab_pin.sym} 1040 1530 0 0 {name=l146 lab=VSS}
T {wire estimate} 1110 1460 0 0 0.18 0.18 {}
T {preamplifier: static pair with resistor loads, so TOP and INN see no strobe kick} 200 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=Mpt W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1730 0 1 {name=lp500 lab=PTAIL}
C {devices/lab_pin.sym} 180 1700 0 0 {name=lp501 lab=IBP}
C {devices/lab_pin.sym} 220 1670 0 1 {name=lp502 lab=VDD}
C {devices/lab_pin.sym} 220 1700 0 1 {name=lp503 lab=VDD}
T {preamplifier tail, twice the amplifier's W 4 L 2 bias diode, 2 uA; off in power-down with IBP} 270 1660 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1900 0 0 {name=Mlp W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1930 0 1 {name=lp510 lab=XP}
C {devices/lab_pin.sym} 600 1900 0 0 {name=lp511 lab=PXN}
C {devices/lab_pin.sym} 640 1870 0 1 {name=lp512 lab=TAIL}
C {devices/lab_pin.sym} 640 1900 0 1 {name=lp513 lab=VDD}
T {latch input, 16 um2 for 1.5 mV Vth sigma, about 0.4 mV at the input after the preamplifier gain} 690 1860 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1900 0 0 {name=Mln W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1930 0 1 {name=lp520 lab=XN}
C {devices/lab_pin.sym} 1020 1900 0 0 {name=lp521 lab=PXP}
C {devices/lab_pin.sym} 1060 1870 0 1 {name=lp522 lab=TAIL}
C {devices/lab_pin.sym} 1060 1900 0 1 {name=lp523 lab=VDD}
T {latch input, matched to Mlp} 1110 1860 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 620 1700 0 0 {name=RLP L=203 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 1670 0 0 {name=lp530 lab=PXP}
C {devices/lab_pin.sym} 620 1730 0 0 {name=lp531 lab=VSS}
C {devices/lab_pin.sym} 600 1700 0 0 {name=lp532 lab=VSS}
T {load, about 290 kOhm for a gain near 5 and 0.3 V common mode into the latch pair, 286 um2 so its mismatch is small at the input} 670 1660 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1040 1700 0 0 {name=RLN L=203 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1670 0 0 {name=lp540 lab=PXN}
C {devices/lab_pin.sym} 1040 1730 0 0 {name=lp541 lab=VSS}
C {devices/lab_pin.sym} 1020 1700 0 0 {name=lp542 lab=VSS}
T {load, about 290 kOhm for a gain near 5 and 0.3 V common mode into the latch pair, 286 um2 so its mismatch is small at the input} 1090 1660 0 0 0.18 0.18 {}
