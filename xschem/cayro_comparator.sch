v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cayro_comparator preamplifier and StrongARM latch} -100 -760 0 0 0.6 0.6 {}
C {devices/iopin.sym} -80 -680 0 0 {name=p1 lab=VDD}
N -80 -680 -20 -680 {lab=VDD}
C {devices/lab_pin.sym} -20 -680 0 1 {name=l1001 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -80 -640 0 0 {name=p2 lab=VSS}
N -80 -640 -20 -640 {lab=VSS}
C {devices/lab_pin.sym} -20 -640 0 1 {name=l1002 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -80 -600 0 0 {name=p8 lab=IBP}
N -80 -600 -20 -600 {lab=IBP}
C {devices/lab_pin.sym} -20 -600 0 1 {name=l1003 sig_type=std_logic lab=IBP}
C {devices/ipin.sym} -80 -560 0 0 {name=p4 lab=INP}
N -80 -560 -20 -560 {lab=INP}
C {devices/lab_pin.sym} -20 -560 0 1 {name=l1004 sig_type=std_logic lab=INP}
C {devices/iopin.sym} -80 -520 0 0 {name=p5 lab=VREFA}
N -80 -520 -20 -520 {lab=VREFA}
C {devices/lab_pin.sym} -20 -520 0 1 {name=l1005 sig_type=std_logic lab=VREFA}
C {devices/ipin.sym} -80 300 0 0 {name=p3 lab=CLKC}
N -80 300 -20 300 {lab=CLKC}
C {devices/lab_pin.sym} -20 300 0 1 {name=l1006 sig_type=std_logic lab=CLKC}
C {devices/ipin.sym} -80 640 0 0 {name=p6 lab=TOPRST}
N -80 640 -20 640 {lab=TOPRST}
C {devices/lab_pin.sym} -20 640 0 1 {name=l1007 sig_type=std_logic lab=TOPRST}
C {devices/opin.sym} 3000 -680 0 0 {name=p7 lab=OUT}
N 3000 -680 3060 -680 {lab=OUT}
C {devices/lab_pin.sym} 3060 -680 0 1 {name=l1008 sig_type=std_logic lab=OUT}
T {bias} -60 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=Mpb W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l1009 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1010 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l1011 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l1012 sig_type=std_logic lab=IBP}
T {copies the amplifier's W 4 L 2 bias diode, about 1 uA; off in power-down with IBP} -60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 1 {name=Mnd W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l1013 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -20 -190 0 0 {name=l1014 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l1015 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l1016 sig_type=std_logic lab=NB}
T {NMOS diode for both tails} -60 -160 0 0 0.2 0.2 {}
T {preamplifier: static NMOS pair with resistor loads, so TOP and INN see no strobe kick} 300 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 340 -360 0 0 {name=RLP L=260 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 340 -390 0 1 {name=l1017 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 -330 0 1 {name=l1018 sig_type=std_logic lab=PXP}
C {devices/lab_pin.sym} 320 -360 0 0 {name=l1019 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 560 -360 0 1 {name=RLN L=260 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -390 0 1 {name=l1020 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 -330 0 1 {name=l1021 sig_type=std_logic lab=PXN}
C {devices/lab_pin.sym} 580 -360 0 1 {name=l1022 sig_type=std_logic lab=VSS}
T {RLP and RLN, about 384 kOhm, 0.35 V drop for a gain of 11 to 19,} 620 -420 0 0 0.2 0.2 {}
T {367 um2 each so their mismatch is 0.5 LSB at the input} 620 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -240 0 0 {name=Minp W=48 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 -270 0 1 {name=l1023 sig_type=std_logic lab=PXP}
C {devices/lab_pin.sym} 340 -210 0 1 {name=l1024 sig_type=std_logic lab=NTAIL}
C {devices/lab_pin.sym} 340 -240 0 1 {name=l1025 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 -240 0 0 {name=l1026 sig_type=std_logic lab=INP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -240 0 1 {name=Minn W=48 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 -270 0 0 {name=l1027 sig_type=std_logic lab=PXN}
C {devices/lab_pin.sym} 560 -210 0 0 {name=l1028 sig_type=std_logic lab=NTAIL}
C {devices/lab_pin.sym} 560 -240 0 0 {name=l1029 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 -240 0 1 {name=l1030 sig_type=std_logic lab=INN}
T {Minp and Minn, 192 um2 for 0.39 mV Vth sigma each; W/L 12 keeps them near weak} 620 -300 0 0 0.2 0.2 {}
T {inversion at 1 uA, so the gain is near its limit; lvt NMOS, because 0.6 V inputs} 620 -280 0 0 0.2 0.2 {}
T {leave the source at 0.1 V at ss_cold and lvt NMOS matches twice as well as lvt PMOS} 620 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -120 0 0 {name=Mnt W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -150 0 1 {name=l1031 sig_type=std_logic lab=NTAIL}
C {devices/lab_pin.sym} 480 -90 0 1 {name=l1032 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -120 0 1 {name=l1033 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -120 0 0 {name=l1034 sig_type=std_logic lab=NB}
T {tail, four times the diode, 3.6 to 4 uA; W/L 16 for a low saturation voltage} 500 -80 0 0 0.2 0.2 {}
T {reference input} 800 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 -100 0 0 {name=Mrinn W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -130 0 1 {name=l1035 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 880 -70 0 1 {name=l1036 sig_type=std_logic lab=VREFA}
C {devices/lab_pin.sym} 880 -100 0 1 {name=l1037 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 -100 0 0 {name=l1038 sig_type=std_logic lab=RST}
T {copy of the TOP reset switch, so injection is common mode} 800 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=Cinn model=cap_mim_m3_1 W=20.93 L=20.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -130 0 1 {name=l1039 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1000 -70 0 1 {name=l1040 sig_type=std_logic lab=VSS}
T {888 fF; with the 5 % plate edge that extraction adds, it matches the 933 fF the extracted array puts on TOP} 960 -10 0 0 0.2 0.2 {}
T {StrongARM latch, NMOS input, reset high while CK is low} 1300 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -520 0 0 {name=Mrxp W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -550 0 1 {name=l1041 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 -490 0 1 {name=l1042 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1360 -520 0 1 {name=l1043 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -520 0 0 {name=l1044 sig_type=std_logic lab=CK}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -520 0 0 {name=Mrop W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -550 0 1 {name=l1045 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 -490 0 1 {name=l1046 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 1480 -520 0 1 {name=l1047 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 -520 0 0 {name=l1048 sig_type=std_logic lab=CK}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -520 0 1 {name=Mron W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -550 0 0 {name=l1049 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 -490 0 0 {name=l1050 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1760 -520 0 0 {name=l1051 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 -520 0 1 {name=l1052 sig_type=std_logic lab=CK}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -520 0 1 {name=Mrxn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -550 0 0 {name=l1053 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 -490 0 0 {name=l1054 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1880 -520 0 0 {name=l1055 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -520 0 1 {name=l1056 sig_type=std_logic lab=CK}
T {resets, minimum} 1300 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -400 0 0 {name=Mcpp W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -430 0 1 {name=l1057 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1560 -370 0 1 {name=l1058 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 1560 -400 0 1 {name=l1059 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l1060 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 1 {name=Mcpn W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -430 0 0 {name=l1061 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -370 0 0 {name=l1062 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l1063 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l1064 sig_type=std_logic lab=OUTM}
T {Mcpp and Mcpn, cross-coupled PMOS, 2 um2; L 2 keeps the regeneration} 1960 -420 0 0 0.2 0.2 {}
T {time constant near 1 ns, so the benches' 0.5 ns steps integrate it truly} 1960 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -280 0 0 {name=Mcnp W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -310 0 1 {name=l1065 sig_type=std_logic lab=OUTM}
C {devices/lab_pin.sym} 1560 -250 0 1 {name=l1066 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1560 -280 0 1 {name=l1067 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -280 0 0 {name=l1068 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -280 0 1 {name=Mcnn W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -310 0 0 {name=l1069 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=l1070 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1680 -280 0 0 {name=l1071 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -280 0 1 {name=l1072 sig_type=std_logic lab=OUTM}
T {Mcnp and Mcnn, cross-coupled NMOS, 2 um2, as the PMOS} 1960 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -160 0 0 {name=Mlp W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -190 0 1 {name=l1073 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1560 -130 0 1 {name=l1074 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1560 -160 0 1 {name=l1075 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -160 0 0 {name=l1076 sig_type=std_logic lab=PXN}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -160 0 1 {name=Mln W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -190 0 0 {name=l1077 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1680 -130 0 0 {name=l1078 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1680 -160 0 0 {name=l1079 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -160 0 1 {name=l1080 sig_type=std_logic lab=PXP}
T {latch input, 6 um2 for 1.4 mV Vth sigma, under 0.15 mV at the input} 1960 -180 0 0 0.2 0.2 {}
T {after the preamplifier; PXN drives the XP side, so OUTM falls when INP wins} 1960 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -40 0 0 {name=Mtail W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -70 0 1 {name=l1081 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1640 -10 0 1 {name=l1082 sig_type=std_logic lab=TSRC}
C {devices/lab_pin.sym} 1640 -40 0 1 {name=l1083 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 -40 0 0 {name=l1084 sig_type=std_logic lab=CK}
C {sky130_fd_pr/nfet_01v8.sym} 1620 80 0 0 {name=Mtcs W=32 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 50 0 1 {name=l1085 sig_type=std_logic lab=TSRC}
C {devices/lab_pin.sym} 1640 110 0 1 {name=l1086 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 80 0 1 {name=l1087 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 80 0 0 {name=l1088 sig_type=std_logic lab=NB}
T {tail switch, minimum L} 1960 -40 0 0 0.2 0.2 {}
T {tail current, eight times the diode, about 7 uA, so the latch decides within} 1960 60 0 0 0.2 0.2 {}
T {tens of ns at ss_cold but regenerates slowly enough to simulate} 1960 80 0 0 0.2 0.2 {}
T {output buffers} 2640 -700 0 0 0.3 0.3 {}
T {Each latch output drives one inverter, so both see the same load whatever the latch holds.} 2640 -670 0 0 0.2 0.2 {}
T {OUTM falls when INP wins, so OUTPB, low for a high decision, is OUTM through two inverters.} 2640 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -560 0 0 {name=MPbm W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -590 0 1 {name=l1501 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 -530 0 1 {name=l1502 sig_type=std_logic lab=OMI}
C {devices/lab_pin.sym} 2720 -560 0 1 {name=l1503 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 -560 0 0 {name=l1504 sig_type=std_logic lab=OUTM}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -460 0 0 {name=MNbm W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -490 0 1 {name=l1505 sig_type=std_logic lab=OMI}
C {devices/lab_pin.sym} 2720 -430 0 1 {name=l1506 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 -460 0 1 {name=l1507 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 -460 0 0 {name=l1508 sig_type=std_logic lab=OUTM}
C {sky130_fd_pr/pfet_01v8.sym} 2820 -560 0 0 {name=MPbp W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2840 -590 0 1 {name=l1509 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2840 -530 0 1 {name=l1510 sig_type=std_logic lab=OPI}
C {devices/lab_pin.sym} 2840 -560 0 1 {name=l1511 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2800 -560 0 0 {name=l1512 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 2820 -460 0 0 {name=MNbp W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2840 -490 0 1 {name=l1513 sig_type=std_logic lab=OPI}
C {devices/lab_pin.sym} 2840 -430 0 1 {name=l1514 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2840 -460 0 1 {name=l1515 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2800 -460 0 0 {name=l1516 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -560 0 0 {name=MPbm2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -590 0 1 {name=l1517 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2980 -530 0 1 {name=l1518 sig_type=std_logic lab=OUTPB}
C {devices/lab_pin.sym} 2980 -560 0 1 {name=l1519 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 -560 0 0 {name=l1520 sig_type=std_logic lab=OMI}
C {sky130_fd_pr/nfet_01v8.sym} 2960 -460 0 0 {name=MNbm2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -490 0 1 {name=l1521 sig_type=std_logic lab=OUTPB}
C {devices/lab_pin.sym} 2980 -430 0 1 {name=l1522 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2980 -460 0 1 {name=l1523 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2940 -460 0 0 {name=l1524 sig_type=std_logic lab=OMI}
C {sky130_fd_pr/pfet_01v8.sym} 3080 -560 0 0 {name=MPbp2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 -590 0 1 {name=l1525 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3100 -530 0 1 {name=l1526 sig_type=std_logic lab=OUTMB}
C {devices/lab_pin.sym} 3100 -560 0 1 {name=l1527 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3060 -560 0 0 {name=l1528 sig_type=std_logic lab=OPI}
C {sky130_fd_pr/nfet_01v8.sym} 3080 -460 0 0 {name=MNbp2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 -490 0 1 {name=l1529 sig_type=std_logic lab=OUTMB}
C {devices/lab_pin.sym} 3100 -430 0 1 {name=l1530 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3100 -460 0 1 {name=l1531 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3060 -460 0 0 {name=l1532 sig_type=std_logic lab=OPI}
T {matched buffers, minimum; PMOS L 0.35 for low leakage} 2640 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3280 -560 0 0 {name=MPu1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3260 -560 0 0 {name=l217 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 3300 -590 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3300 -530 0 1 {name=l219 sig_type=std_logic lab=UNDEC}
C {devices/lab_pin.sym} 3300 -560 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -560 0 0 {name=MPu2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 -560 0 0 {name=l221 sig_type=std_logic lab=OUTPB}
C {devices/lab_pin.sym} 3420 -590 0 1 {name=l222 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3420 -530 0 1 {name=l223 sig_type=std_logic lab=UNDEC}
C {devices/lab_pin.sym} 3420 -560 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3520 -560 0 0 {name=MPu3 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -560 0 0 {name=l225 sig_type=std_logic lab=OUTMB}
C {devices/lab_pin.sym} 3540 -590 0 1 {name=l226 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3540 -530 0 1 {name=l227 sig_type=std_logic lab=UNDEC}
C {devices/lab_pin.sym} 3540 -560 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3640 -520 0 0 {name=MNu1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -520 0 0 {name=l229 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 3660 -550 0 1 {name=l230 sig_type=std_logic lab=UNDEC}
C {devices/lab_pin.sym} 3660 -490 0 1 {name=l231 sig_type=std_logic lab=UN1}
C {devices/lab_pin.sym} 3660 -520 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3640 -440 0 0 {name=MNu2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -440 0 0 {name=l233 sig_type=std_logic lab=OUTPB}
C {devices/lab_pin.sym} 3660 -470 0 1 {name=l234 sig_type=std_logic lab=UN1}
C {devices/lab_pin.sym} 3660 -410 0 1 {name=l235 sig_type=std_logic lab=UN2}
C {devices/lab_pin.sym} 3660 -440 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3640 -360 0 0 {name=MNu3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -360 0 0 {name=l237 sig_type=std_logic lab=OUTMB}
C {devices/lab_pin.sym} 3660 -390 0 1 {name=l238 sig_type=std_logic lab=UN2}
C {devices/lab_pin.sym} 3660 -330 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3660 -360 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {UNDEC, NAND of CLKC and both buffers, minimum; it uses CLKC ahead of CK,} 3260 -320 0 0 0.2 0.2 {}
T {so it opens two gate delays before the latch resets} 3260 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -200 0 0 {name=MPq1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -200 0 0 {name=l241 sig_type=std_logic lab=OUTPB}
C {devices/lab_pin.sym} 2960 -230 0 1 {name=l242 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2960 -170 0 1 {name=l243 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2960 -200 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -200 0 0 {name=MPq2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3040 -200 0 0 {name=l245 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 3080 -230 0 1 {name=l246 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3080 -170 0 1 {name=l247 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3080 -200 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -100 0 0 {name=MNq1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -100 0 0 {name=l249 sig_type=std_logic lab=OUTPB}
C {devices/lab_pin.sym} 3020 -130 0 1 {name=l250 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3020 -70 0 1 {name=l251 sig_type=std_logic lab=QN1}
C {devices/lab_pin.sym} 3020 -100 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -20 0 0 {name=MNq2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -20 0 0 {name=l253 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 3020 -50 0 1 {name=l254 sig_type=std_logic lab=QN1}
C {devices/lab_pin.sym} 3020 10 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 -20 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {set side, NAND, minimum} 2900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -200 0 0 {name=MPb0 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l257 sig_type=std_logic lab=OUTMB}
C {devices/lab_pin.sym} 3220 -230 0 1 {name=l258 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 -170 0 1 {name=l259 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 3220 -200 0 1 {name=l260 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3320 -200 0 0 {name=MPb1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -200 0 0 {name=l261 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3340 -230 0 1 {name=l262 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3340 -170 0 1 {name=l263 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 3340 -200 0 1 {name=l264 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3440 -200 0 0 {name=MPb2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -200 0 0 {name=l265 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 3460 -230 0 1 {name=l266 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3460 -170 0 1 {name=l267 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 3460 -200 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3560 -200 0 0 {name=MPb3 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3540 -200 0 0 {name=l269 sig_type=std_logic lab=UNDEC}
C {devices/lab_pin.sym} 3580 -230 0 1 {name=l270 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3580 -170 0 1 {name=l271 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 3580 -200 0 1 {name=l272 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3680 -100 0 0 {name=MNb0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 -100 0 0 {name=l273 sig_type=std_logic lab=OUTMB}
C {devices/lab_pin.sym} 3700 -130 0 1 {name=l274 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 3700 -70 0 1 {name=l275 sig_type=std_logic lab=QBN1}
C {devices/lab_pin.sym} 3700 -100 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3680 -20 0 0 {name=MNb1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 -20 0 0 {name=l277 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3700 -50 0 1 {name=l278 sig_type=std_logic lab=QBN1}
C {devices/lab_pin.sym} 3700 10 0 1 {name=l279 sig_type=std_logic lab=QBN2}
C {devices/lab_pin.sym} 3700 -20 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3680 60 0 0 {name=MNb2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 60 0 0 {name=l281 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 3700 30 0 1 {name=l282 sig_type=std_logic lab=QBN2}
C {devices/lab_pin.sym} 3700 90 0 1 {name=l283 sig_type=std_logic lab=QBN3}
C {devices/lab_pin.sym} 3700 60 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3680 140 0 0 {name=MNb3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 140 0 0 {name=l285 sig_type=std_logic lab=UNDEC}
C {devices/lab_pin.sym} 3700 110 0 1 {name=l286 sig_type=std_logic lab=QBN3}
C {devices/lab_pin.sym} 3700 170 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3700 140 0 1 {name=l288 sig_type=std_logic lab=VSS}
T {reset side, NAND, minimum; RSTB clears Q while TOPRST is high, so a latch} 3200 240 0 0 0.2 0.2 {}
T {that never saw a strobe cannot sit at its symmetric point in power-down} 3200 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3700 -250 0 0 {name=l289 sig_type=std_logic lab=QB}
T {output driver} 3680 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3740 -300 0 0 {name=MPo W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output driver, L 0.35 for low leakage} 3680 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3740 -200 0 0 {name=MNo W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output driver} 3720 -130 0 0 0.2 0.2 {}
N 3700 -300 3700 -250 {lab=QB}
N 3700 -250 3700 -200 {lab=QB}
N 3700 -300 3720 -300 {lab=QB}
N 3700 -200 3720 -200 {lab=QB}
C {devices/lab_pin.sym} 3760 -330 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3760 -300 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3760 -200 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3760 -170 0 1 {name=l89 sig_type=std_logic lab=VSS}
N 3760 -270 3760 -250 {lab=OUT}
N 3760 -250 3760 -230 {lab=OUT}
N 3760 -250 3860 -250 {lab=OUT}
C {devices/lab_pin.sym} 3860 -250 0 1 {name=l2001 sig_type=std_logic lab=OUT}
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
T {drives the latch tail and four reset gates, L 0.35 for low leakage} 460 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MNc2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the latch tail and four reset gates} 460 500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 320 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 350 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 450 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 480 0 1 {name=l98 sig_type=std_logic lab=VSS}
N 460 350 460 400 {lab=CK1}
N 460 400 460 450 {lab=CK1}
N 460 350 480 350 {lab=CK1}
N 460 450 480 450 {lab=CK1}
N 520 380 520 400 {lab=CK}
N 520 400 520 420 {lab=CK}
N 520 400 860 400 {lab=CK}
C {devices/lab_pin.sym} 700 400 0 1 {name=l99 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -60 400 0 0 {name=l2002 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 860 400 0 1 {name=l2003 sig_type=std_logic lab=CK}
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
C {devices/lab_pin.sym} -60 700 0 0 {name=l2004 sig_type=std_logic lab=TOPRST}
