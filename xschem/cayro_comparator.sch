v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cayro_comparator preamplifier and StrongARM latch} -100 -720 0 0 0.6 0.6 {}
C {devices/iopin.sym} -80 -640 0 0 {name=p1 lab=VDD}
C {devices/lab_pin.sym} -20 -640 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -80 -640 -20 -640 {lab=VDD}
C {devices/iopin.sym} -80 -600 0 0 {name=p2 lab=VSS}
C {devices/lab_pin.sym} -20 -600 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -80 -600 -20 -600 {lab=VSS}
C {devices/ipin.sym} -60 400 0 0 {name=p3 lab=CLKC}
C {devices/ipin.sym} -60 -260 0 0 {name=p4 lab=INP}
C {devices/iopin.sym} 640 -140 0 0 {name=p5 lab=VREFA}
C {devices/ipin.sym} -60 700 0 0 {name=p6 lab=TOPRST}
C {devices/opin.sym} 2960 -250 0 0 {name=p7 lab=OUT}
C {devices/ipin.sym} -60 -380 0 0 {name=p8 lab=IBP}
T {preamplifier: static pair with resistor loads, so TOP and INN see no strobe kick} -60 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 -380 0 0 {name=Mpt W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {preamplifier tail, twice the amplifier's W 4 L 2 bias diode, 2 uA;} 300 -470 0 0 0.2 0.2 {}
T {off in power-down with IBP} 300 -450 0 0 0.2 0.2 {}
N -60 -380 200 -380 {lab=IBP}
C {devices/lab_pin.sym} 240 -410 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -380 0 1 {name=l4 sig_type=std_logic lab=VDD}
N 240 -350 240 -320 {lab=PTAIL}
N 120 -320 240 -320 {lab=PTAIL}
N 240 -320 340 -320 {lab=PTAIL}
N 120 -320 120 -290 {lab=PTAIL}
N 340 -320 340 -290 {lab=PTAIL}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l5 sig_type=std_logic lab=PTAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -260 0 0 {name=Minp W=36 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -260 0 1 {name=Minn W=36 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {Minp and Minn, preamplifier pair, static, 144 um2 for 0.9 mV Vth sigma per device,} -60 20 0 0 0.2 0.2 {}
T {W/L 9 for weak inversion and a gain near 5, lvt for 0.6 V inputs} -60 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 -260 0 0 {name=l7 sig_type=std_logic lab=VDD}
N -60 -260 0 -260 {lab=INP}
N 0 -260 80 -260 {lab=INP}
C {devices/capa.sym} 0 -230 0 0 {name=C_winp value=2f m=1}
T {wire estimate} -80 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 120 -230 120 -170 {lab=PXP}
N 340 -230 340 -170 {lab=PXN}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l9 sig_type=std_logic lab=PXP}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l10 sig_type=std_logic lab=PXN}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 120 -140 0 0 {name=RLP L=203 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 340 -140 0 1 {name=RLN L=203 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
T {RLP and RLN, load of about 290 kOhm for a gain near 5 and 0.3 V common mode} -60 -40 0 0 0.2 0.2 {}
T {into the latch pair, 286 um2 so its mismatch is small at the input} -60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -140 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -110 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -140 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 -110 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {reference input} 460 -400 0 0 0.3 0.3 {}
N 380 -260 600 -260 {lab=INN}
N 600 -260 700 -260 {lab=INN}
N 700 -260 800 -260 {lab=INN}
C {devices/lab_pin.sym} 480 -260 0 0 {name=l15 sig_type=std_logic lab=INN}
C {sky130_fd_pr/nfet_01v8.sym} 580 -200 0 0 {name=Mrinn W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of the TOP reset switch} 460 -360 0 0 0.2 0.2 {}
T {so injection is common mode} 460 -340 0 0 0.2 0.2 {}
N 600 -260 600 -230 {lab=INN}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l16 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 600 -200 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 600 -170 600 -140 {lab=VREFA}
N 600 -140 640 -140 {lab=VREFA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -230 0 0 {name=Cinn model=cap_mim_m3_1 W=20.27 L=20.27 MF=1 spiceprefix=X}
T {834 fF, equals 32 Cu plus the TOP wire less the INN wire} 680 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -200 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 800 -230 0 0 {name=C_winn value=5f m=1}
T {wire estimate} 780 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -200 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {latch} 1000 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -480 0 0 {name=Mtail W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch tail, weak so the latch kicks the preamplifier outputs gently} 1000 -580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -480 0 0 {name=l20 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1120 -510 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -480 0 1 {name=l22 sig_type=std_logic lab=VDD}
N 1120 -450 1120 -420 {lab=TAIL}
N 1020 -420 1120 -420 {lab=TAIL}
N 1120 -420 1220 -420 {lab=TAIL}
N 1020 -420 1020 -390 {lab=TAIL}
N 1220 -420 1220 -390 {lab=TAIL}
C {devices/lab_pin.sym} 1170 -420 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -360 0 0 {name=Mlp W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch input, 16 um2 for 1.5 mV Vth sigma,} 1480 -400 0 0 0.2 0.2 {}
T {about 0.4 mV at the input after the preamplifier gain} 1480 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -360 0 1 {name=Mln W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch input, matched to Mlp} 1480 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -360 0 0 {name=l24 sig_type=std_logic lab=PXN}
C {devices/lab_pin.sym} 1260 -360 0 1 {name=l25 sig_type=std_logic lab=PXP}
C {devices/lab_pin.sym} 1020 -360 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -360 0 0 {name=l27 sig_type=std_logic lab=VDD}
N 1020 -330 1020 -300 {lab=XP}
N 1020 -300 1020 -270 {lab=XP}
N 1220 -330 1220 -300 {lab=XN}
N 1220 -300 1220 -270 {lab=XN}
N 880 -300 1020 -300 {lab=XP}
N 1220 -300 1360 -300 {lab=XN}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l28 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1300 -300 0 1 {name=l29 sig_type=std_logic lab=XN}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -240 0 0 {name=Mcpp W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -240 0 1 {name=Mcpn W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Mcpp and Mcpn, cross-coupled PMOS, 1 um2 for 5.9 mV Vth sigma,} 1480 -270 0 0 0.2 0.2 {}
T {small once divided by the integration gain} 1480 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -240 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=Mcnp W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -100 0 1 {name=Mcnn W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Mcnp and Mcnn, cross-coupled NMOS, 1 um2 for 3.4 mV Vth sigma} 1480 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 1020 -210 1020 -190 {lab=OUTM}
N 1020 -190 1020 -170 {lab=OUTM}
N 1020 -170 1020 -130 {lab=OUTM}
N 1220 -210 1220 -190 {lab=OUTP}
N 1220 -190 1220 -150 {lab=OUTP}
N 1220 -150 1220 -130 {lab=OUTP}
N 980 -240 960 -240 {lab=OUTP}
N 960 -240 960 -150 {lab=OUTP}
N 960 -150 960 -100 {lab=OUTP}
N 960 -100 980 -100 {lab=OUTP}
N 960 -150 1220 -150 {lab=OUTP}
N 1260 -240 1280 -240 {lab=OUTM}
N 1280 -240 1280 -170 {lab=OUTM}
N 1280 -170 1280 -100 {lab=OUTM}
N 1280 -100 1260 -100 {lab=OUTM}
N 1020 -170 1280 -170 {lab=OUTM}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l36 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l37 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 860 -270 0 0 {name=Mrxp W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input drain reset, minimum} 740 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 -270 0 0 {name=l38 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 880 -270 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -240 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 -160 0 0 {name=Mrop W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output reset, minimum} 760 -100 0 0 0.2 0.2 {}
N 880 -190 1020 -190 {lab=OUTM}
C {devices/lab_pin.sym} 840 -160 0 0 {name=l41 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 880 -160 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -130 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -270 0 1 {name=Mrxn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input drain reset, minimum} 1300 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l44 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1360 -270 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 -240 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -160 0 1 {name=Mron W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output reset, minimum} 1320 -100 0 0 0.2 0.2 {}
N 1220 -190 1360 -190 {lab=OUTP}
C {devices/lab_pin.sym} 1400 -160 0 1 {name=l47 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1360 -160 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 -130 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 900 40 0 0 {name=C_woutm value=2f m=1}
T {wire estimate} 860 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 10 0 0 {name=l50 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 900 70 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1340 40 0 0 {name=C_woutp value=2f m=1}
T {wire estimate} 1300 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1340 10 0 1 {name=l52 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1340 70 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {set-reset latch} 2000 -660 0 0 0.3 0.3 {}
T {Clear Q while TOPRST is high. Without it a latch that never saw a strobe} 2000 -620 0 0 0.2 0.2 {}
T {can sit at its symmetric point and draw tens of uA in power-down.} 2000 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -480 0 0 {name=MPsr W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clear input, L 0.35 for low leakage} 2170 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -400 0 0 {name=MPsa W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NOR, same load on both latch outputs} 2170 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -320 0 0 {name=MPsb W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NOR, same load on both latch outputs} 2170 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2060 -510 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 -480 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 -400 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 -320 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -480 0 0 {name=l58 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l59 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 2020 -320 0 0 {name=l60 sig_type=std_logic lab=QB}
N 2060 -450 2060 -430 {lab=QR}
N 2060 -370 2060 -350 {lab=QM}
C {devices/lab_pin.sym} 2060 -440 0 0 {name=l61 sig_type=std_logic lab=QR}
C {devices/lab_pin.sym} 2060 -360 0 0 {name=l62 sig_type=std_logic lab=QM}
N 2060 -290 2060 -250 {lab=Q}
N 2060 -250 2060 -160 {lab=Q}
N 2060 -250 2180 -250 {lab=Q}
N 2180 -250 2300 -250 {lab=Q}
N 2180 -250 2180 -160 {lab=Q}
N 2300 -250 2300 -160 {lab=Q}
C {devices/lab_pin.sym} 2240 -250 0 1 {name=l63 sig_type=std_logic lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -130 0 0 {name=MNsa W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NOR, minimum} 2010 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -130 0 0 {name=MNsb W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NOR, minimum} 2130 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -130 0 0 {name=MNsr W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clear, minimum} 2250 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l64 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 2140 -130 0 0 {name=l65 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2260 -130 0 0 {name=l66 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 2060 -130 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 -100 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 -130 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 -100 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2300 -130 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2300 -100 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -400 0 0 {name=MPra W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NOR, same load on both latch outputs} 2460 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -320 0 0 {name=MPrb W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NOR, same load on both latch outputs} 2600 -340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 -430 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -400 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -320 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 -400 0 0 {name=l76 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2480 -320 0 0 {name=l77 sig_type=std_logic lab=Q}
N 2520 -370 2520 -350 {lab=QBM}
C {devices/lab_pin.sym} 2520 -360 0 0 {name=l78 sig_type=std_logic lab=QBM}
N 2520 -290 2520 -250 {lab=QB}
N 2520 -250 2520 -160 {lab=QB}
N 2520 -250 2640 -250 {lab=QB}
N 2640 -250 2640 -160 {lab=QB}
N 2640 -250 2800 -250 {lab=QB}
C {devices/lab_pin.sym} 2720 -250 0 1 {name=l79 sig_type=std_logic lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -130 0 0 {name=MNra W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NOR, minimum} 2470 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -130 0 0 {name=MNrb W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NOR, minimum} 2590 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2480 -130 0 0 {name=l80 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2600 -130 0 0 {name=l81 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2520 -130 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 -100 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2640 -130 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2640 -100 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {output driver} 2780 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2840 -300 0 0 {name=MPo W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output driver, L 0.35 for low leakage} 2780 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 -200 0 0 {name=MNo W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output driver} 2820 -130 0 0 0.2 0.2 {}
N 2800 -300 2800 -250 {lab=QB}
N 2800 -250 2800 -200 {lab=QB}
N 2800 -300 2820 -300 {lab=QB}
N 2800 -200 2820 -200 {lab=QB}
C {devices/lab_pin.sym} 2860 -330 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2860 -300 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2860 -200 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2860 -170 0 1 {name=l89 sig_type=std_logic lab=VSS}
N 2860 -270 2860 -250 {lab=OUT}
N 2860 -250 2860 -230 {lab=OUT}
N 2860 -250 2960 -250 {lab=OUT}
T {clock buffer} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 350 0 0 {name=MPc1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small input load, L 0.35 for low leakage} 60 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 450 0 0 {name=MNc1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small input load} 60 500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 320 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 350 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 450 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 480 0 1 {name=l93 sig_type=std_logic lab=VSS}
N -60 400 60 400 {lab=CLKC}
N 60 350 60 400 {lab=CLKC}
N 60 400 60 450 {lab=CLKC}
N 60 350 80 350 {lab=CLKC}
N 60 450 80 450 {lab=CLKC}
N 120 380 120 400 {lab=CK1}
N 120 400 120 420 {lab=CK1}
N 120 400 460 400 {lab=CK1}
C {devices/lab_pin.sym} 300 400 0 1 {name=l94 sig_type=std_logic lab=CK1}
C {sky130_fd_pr/pfet_01v8.sym} 500 350 0 0 {name=MPc2 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {taper, L 0.35 for low leakage} 460 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MNc2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {taper} 460 500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 320 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 350 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 450 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 480 0 1 {name=l98 sig_type=std_logic lab=VSS}
N 460 350 460 400 {lab=CK1}
N 460 400 460 450 {lab=CK1}
N 460 350 480 350 {lab=CK1}
N 460 450 480 450 {lab=CK1}
N 520 380 520 400 {lab=CK2}
N 520 400 520 420 {lab=CK2}
N 520 400 860 400 {lab=CK2}
C {devices/lab_pin.sym} 700 400 0 1 {name=l99 sig_type=std_logic lab=CK2}
C {sky130_fd_pr/pfet_01v8.sym} 900 350 0 0 {name=MPc3 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives tail and four reset gates, L 0.35 for low leakage} 860 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=MNc3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives tail and four reset gates} 860 500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 320 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 350 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 450 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 480 0 1 {name=l103 sig_type=std_logic lab=VSS}
N 860 350 860 400 {lab=CK2}
N 860 400 860 450 {lab=CK2}
N 860 350 880 350 {lab=CK2}
N 860 450 880 450 {lab=CK2}
N 920 380 920 400 {lab=CKB}
N 920 400 920 420 {lab=CKB}
N 920 400 1040 400 {lab=CKB}
C {devices/lab_pin.sym} 1040 400 0 1 {name=l104 sig_type=std_logic lab=CKB}
T {TOPRST buffer} 0 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 650 0 0 {name=MPr1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {TOPRST buffer, L 0.35 for low leakage} 60 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 750 0 0 {name=MNr1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {TOPRST buffer} 60 800 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 620 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 650 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 750 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 780 0 1 {name=l108 sig_type=std_logic lab=VSS}
N -60 700 60 700 {lab=TOPRST}
N 60 650 60 700 {lab=TOPRST}
N 60 700 60 750 {lab=TOPRST}
N 60 650 80 650 {lab=TOPRST}
N 60 750 80 750 {lab=TOPRST}
N 120 680 120 700 {lab=RSTB}
N 120 700 120 720 {lab=RSTB}
N 120 700 460 700 {lab=RSTB}
C {devices/lab_pin.sym} 300 700 0 1 {name=l109 sig_type=std_logic lab=RSTB}
C {sky130_fd_pr/pfet_01v8.sym} 500 650 0 0 {name=MPr2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {TOPRST driver, same as the capacitor DAC's} 460 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 750 0 0 {name=MNr2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {TOPRST driver, same as the capacitor DAC's} 460 800 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 620 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 650 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 750 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 780 0 1 {name=l113 sig_type=std_logic lab=VSS}
N 460 650 460 700 {lab=RSTB}
N 460 700 460 750 {lab=RSTB}
N 460 650 480 650 {lab=RSTB}
N 460 750 480 750 {lab=RSTB}
N 520 680 520 700 {lab=RST}
N 520 700 520 720 {lab=RST}
N 520 700 640 700 {lab=RST}
C {devices/lab_pin.sym} 640 700 0 1 {name=l114 sig_type=std_logic lab=RST}
