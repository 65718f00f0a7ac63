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
C {sky130_fd_pr/pfet_01v8.sym} 1100 -480 0 0 {name=Mtail W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch tail, strong so the latch regenerates within tens of ns at ss_cold;} 1000 -580 0 0 0.2 0.2 {}
T {the preamplifier keeps its kick off TOP and INN} 1000 -560 0 0 0.2 0.2 {}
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
T {output latch} 2000 -700 0 0 0.3 0.3 {}
T {Each latch output drives one inverter, so both see the same load whatever the latch holds.} 2000 -670 0 0 0.2 0.2 {}
T {UNDEC clears Q from the start of every strobe until the latch decides, so a strobe} 2000 -650 0 0 0.2 0.2 {}
T {that never resolves reads low and never repeats the decision before it.} 2000 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -560 0 0 {name=MPbp W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -560 0 0 {name=l201 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2060 -590 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 -530 0 1 {name=l203 sig_type=std_logic lab=OUTPB}
C {devices/lab_pin.sym} 2060 -560 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -460 0 0 {name=MNbp W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -460 0 0 {name=l205 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2060 -490 0 1 {name=l206 sig_type=std_logic lab=OUTPB}
C {devices/lab_pin.sym} 2060 -430 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 -460 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -560 0 0 {name=MPbm W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -560 0 0 {name=l209 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 2220 -590 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -530 0 1 {name=l211 sig_type=std_logic lab=OUTMB}
C {devices/lab_pin.sym} 2220 -560 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -460 0 0 {name=MNbm W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -460 0 0 {name=l213 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 2220 -490 0 1 {name=l214 sig_type=std_logic lab=OUTMB}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -460 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {matched buffers, minimum; PMOS L 0.35 for low leakage} 2000 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -560 0 0 {name=MPu1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -560 0 0 {name=l217 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 2400 -590 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 -530 0 1 {name=l219 sig_type=std_logic lab=UNDEC}
C {devices/lab_pin.sym} 2400 -560 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -560 0 0 {name=MPu2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -560 0 0 {name=l221 sig_type=std_logic lab=OUTPB}
C {devices/lab_pin.sym} 2520 -590 0 1 {name=l222 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -530 0 1 {name=l223 sig_type=std_logic lab=UNDEC}
C {devices/lab_pin.sym} 2520 -560 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -560 0 0 {name=MPu3 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -560 0 0 {name=l225 sig_type=std_logic lab=OUTMB}
C {devices/lab_pin.sym} 2640 -590 0 1 {name=l226 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2640 -530 0 1 {name=l227 sig_type=std_logic lab=UNDEC}
C {devices/lab_pin.sym} 2640 -560 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2740 -520 0 0 {name=MNu1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -520 0 0 {name=l229 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 2760 -550 0 1 {name=l230 sig_type=std_logic lab=UNDEC}
C {devices/lab_pin.sym} 2760 -490 0 1 {name=l231 sig_type=std_logic lab=UN1}
C {devices/lab_pin.sym} 2760 -520 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2740 -440 0 0 {name=MNu2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -440 0 0 {name=l233 sig_type=std_logic lab=OUTPB}
C {devices/lab_pin.sym} 2760 -470 0 1 {name=l234 sig_type=std_logic lab=UN1}
C {devices/lab_pin.sym} 2760 -410 0 1 {name=l235 sig_type=std_logic lab=UN2}
C {devices/lab_pin.sym} 2760 -440 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2740 -360 0 0 {name=MNu3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -360 0 0 {name=l237 sig_type=std_logic lab=OUTMB}
C {devices/lab_pin.sym} 2760 -390 0 1 {name=l238 sig_type=std_logic lab=UN2}
C {devices/lab_pin.sym} 2760 -330 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2760 -360 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {UNDEC, NAND of CLKC and both buffers, minimum; it uses CLKC ahead of CKB,} 2360 -320 0 0 0.2 0.2 {}
T {so it opens three gate delays before the latch resets} 2360 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -200 0 0 {name=MPq1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l241 sig_type=std_logic lab=OUTPB}
C {devices/lab_pin.sym} 2060 -230 0 1 {name=l242 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 -170 0 1 {name=l243 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2060 -200 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -200 0 0 {name=MPq2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -200 0 0 {name=l245 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2180 -230 0 1 {name=l246 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 -170 0 1 {name=l247 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2180 -200 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=MNq1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l249 sig_type=std_logic lab=OUTPB}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l250 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l251 sig_type=std_logic lab=QN1}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -20 0 0 {name=MNq2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -20 0 0 {name=l253 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=l254 sig_type=std_logic lab=QN1}
C {devices/lab_pin.sym} 2120 10 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 -20 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {set side, NAND, minimum} 2000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=MPb0 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l257 sig_type=std_logic lab=OUTMB}
C {devices/lab_pin.sym} 2320 -230 0 1 {name=l258 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 -170 0 1 {name=l259 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l260 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -200 0 0 {name=MPb1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -200 0 0 {name=l261 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2440 -230 0 1 {name=l262 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2440 -170 0 1 {name=l263 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2440 -200 0 1 {name=l264 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -200 0 0 {name=MPb2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -200 0 0 {name=l265 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 2560 -230 0 1 {name=l266 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2560 -170 0 1 {name=l267 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2560 -200 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2660 -200 0 0 {name=MPb3 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 -200 0 0 {name=l269 sig_type=std_logic lab=UNDEC}
C {devices/lab_pin.sym} 2680 -230 0 1 {name=l270 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 -170 0 1 {name=l271 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2680 -200 0 1 {name=l272 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2780 -100 0 0 {name=MNb0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 -100 0 0 {name=l273 sig_type=std_logic lab=OUTMB}
C {devices/lab_pin.sym} 2800 -130 0 1 {name=l274 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2800 -70 0 1 {name=l275 sig_type=std_logic lab=QBN1}
C {devices/lab_pin.sym} 2800 -100 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2780 -20 0 0 {name=MNb1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 -20 0 0 {name=l277 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2800 -50 0 1 {name=l278 sig_type=std_logic lab=QBN1}
C {devices/lab_pin.sym} 2800 10 0 1 {name=l279 sig_type=std_logic lab=QBN2}
C {devices/lab_pin.sym} 2800 -20 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2780 60 0 0 {name=MNb2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 60 0 0 {name=l281 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 2800 30 0 1 {name=l282 sig_type=std_logic lab=QBN2}
C {devices/lab_pin.sym} 2800 90 0 1 {name=l283 sig_type=std_logic lab=QBN3}
C {devices/lab_pin.sym} 2800 60 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2780 140 0 0 {name=MNb3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 140 0 0 {name=l285 sig_type=std_logic lab=UNDEC}
C {devices/lab_pin.sym} 2800 110 0 1 {name=l286 sig_type=std_logic lab=QBN3}
C {devices/lab_pin.sym} 2800 170 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2800 140 0 1 {name=l288 sig_type=std_logic lab=VSS}
T {reset side, NAND, minimum; RSTB clears Q while TOPRST is high, so a latch} 2300 240 0 0 0.2 0.2 {}
T {that never saw a strobe cannot sit at its symmetric point in power-down} 2300 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2800 -250 0 0 {name=l289 sig_type=std_logic lab=QB}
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
