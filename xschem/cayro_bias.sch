v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cayro_bias beta-multiplier bias bank} -560 -460 0 0 0.6 0.6 {}
C {devices/iopin.sym} -540 -380 0 0 {name=p1 lab=VDD}
C {devices/lab_pin.sym} -480 -380 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -540 -380 -480 -380 {lab=VDD}
C {devices/iopin.sym} -540 -340 0 0 {name=p2 lab=VSS}
C {devices/lab_pin.sym} -480 -340 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -540 -340 -480 -340 {lab=VSS}
C {devices/ipin.sym} -560 0 0 0 {name=p3 lab=PD}
C {devices/opin.sym} 1110 -140 3 0 {name=p4 lab=IB_TIA}
C {devices/opin.sym} 1270 -140 3 0 {name=p5 lab=IB_VI}
T {power-down inverter} -520 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -420 -50 0 0 {name=MPI W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L >= 0.35 keeps it dark in power-down} -520 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 50 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum logic device} -520 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -400 -80 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -400 -50 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -400 50 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -400 80 0 1 {name=l6 sig_type=std_logic lab=VSS}
N -560 0 -460 0 {lab=PD}
N -460 -50 -460 0 {lab=PD}
N -460 0 -460 50 {lab=PD}
N -460 -50 -440 -50 {lab=PD}
N -460 50 -440 50 {lab=PD}
N -400 -20 -400 0 {lab=PDB}
N -400 0 -400 20 {lab=PDB}
N -400 0 -340 0 {lab=PDB}
C {devices/lab_pin.sym} -340 0 0 1 {name=l7 sig_type=std_logic lab=PDB}
T {start-up} -260 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 -280 0 0 {name=MSW W=0.55 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {third of three, gates at PD so the stack is dark in power-down} 60 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 -200 0 0 {name=MSV W=0.55 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {second of three, W 0.55 because the W 0.42 L 20} 60 -240 0 0 0.2 0.2 {}
T {bin fails parameter checks at ss} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 -120 0 0 {name=MSU W=0.55 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pulls X up whenever the core carries no current,} 60 -160 0 0 0.2 0.2 {}
T {whatever PD did; about 0.2 uA at tt} 60 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 -310 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 -280 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 -200 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 -120 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 -280 0 0 {name=l12 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l13 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l14 sig_type=std_logic lab=PD}
N -40 -250 -40 -230 {lab=XU2}
N -40 -170 -40 -150 {lab=XU1}
C {devices/lab_pin.sym} -40 -240 0 0 {name=l15 sig_type=std_logic lab=XU2}
C {devices/lab_pin.sym} -40 -160 0 0 {name=l16 sig_type=std_logic lab=XU1}
C {sky130_fd_pr/pfet_01v8.sym} -200 -150 0 0 {name=MPX W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharges X high in power-down} -300 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -180 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l19 sig_type=std_logic lab=PDB}
N -180 -120 -180 -60 {lab=X}
N -180 -60 -150 -60 {lab=X}
N -150 -60 -40 -60 {lab=X}
N -40 -90 -40 -60 {lab=X}
C {devices/lab_pin.sym} -160 -60 0 0 {name=l20 sig_type=std_logic lab=X}
C {devices/capa.sym} -150 -30 0 0 {name=C_wx value=3f m=1}
T {wire estimate} -210 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -150 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -60 -30 0 0 {name=MS3 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {discharges X once NG is up, ending the kick,} 60 -40 0 0 0.2 0.2 {}
T {and outruns the X pull-up stack four times over} 60 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l22 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} -40 -30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 120 0 0 {name=MS1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls PG down at release until the core runs} -160 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 90 0 1 {name=l25 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} -220 120 0 0 {name=l26 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -180 120 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 220 0 0 {name=MS2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeps the kick off in power-down} -160 260 0 0 0.2 0.2 {}
N -180 150 -180 190 {lab=NS}
C {devices/lab_pin.sym} -180 170 0 1 {name=l28 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} -220 220 0 0 {name=l29 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} -180 220 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 250 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {beta-multiplier core} 450 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -150 0 1 {name=MP1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror pair, long L for matching and output impedance} 370 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -150 0 0 {name=MP2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror diode, same size as XMP1} 690 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 530 -180 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 530 -150 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 770 -180 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 770 -150 0 1 {name=l35 sig_type=std_logic lab=VDD}
N 570 -150 650 -150 {lab=PG}
N 650 -150 730 -150 {lab=PG}
N 650 -150 650 -100 {lab=PG}
N 650 -100 770 -100 {lab=PG}
N 770 -120 770 -100 {lab=PG}
N 770 -100 770 -30 {lab=PG}
N 770 -100 870 -100 {lab=PG}
N 870 -100 950 -100 {lab=PG}
C {devices/lab_pin.sym} 710 -100 0 0 {name=l36 sig_type=std_logic lab=PG}
C {devices/capa.sym} 870 -70 0 0 {name=C_wpg value=5f m=1}
T {wire estimate} 920 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 870 -40 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 550 0 0 1 {name=MN1 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode, near weak inversion at 0.25 uA} 370 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=MN2[3:0] W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four copies of XMN1, K = 4} 790 30 0 0 0.2 0.2 {}
N 530 -120 530 -60 {lab=NG}
N 530 -60 530 -30 {lab=NG}
N 530 -60 650 -60 {lab=NG}
N 650 -60 650 0 {lab=NG}
N 570 0 650 0 {lab=NG}
N 650 0 730 0 {lab=NG}
N 650 0 650 180 {lab=NG}
N 650 180 990 180 {lab=NG}
C {devices/lab_pin.sym} 530 -90 0 0 {name=l38 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 530 0 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 530 30 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 0 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 590 210 0 0 {name=C_wng value=10f m=1}
T {wire estimate} 520 250 0 0 0.2 0.2 {}
N 590 180 650 180 {lab=NG}
C {devices/lab_pin.sym} 590 240 0 0 {name=l42 sig_type=std_logic lab=VSS}
N 770 30 770 50 {lab=NR}
C {devices/lab_pin.sym} 770 40 0 1 {name=l43 sig_type=std_logic lab=NR}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 770 80 2 0 {name=R1 L=27 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {sets 0.25 uA per branch} 810 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 790 80 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 110 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {power-down clamps} 910 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 930 -150 0 0 {name=MPD W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PMOS gates to VDD in power-down} 890 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 950 -180 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 950 -150 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 910 -150 0 0 {name=l48 sig_type=std_logic lab=PDB}
N 950 -120 950 -100 {lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 970 240 0 0 {name=MND W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NMOS gates to VSS in power-down, long L for low leakage} 910 290 0 0 0.2 0.2 {}
N 990 180 990 210 {lab=NG}
C {devices/lab_pin.sym} 950 240 0 0 {name=l49 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 990 240 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 990 270 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {output sinks} 1100 -400 0 0 0.3 0.3 {}
N 990 180 1050 180 {lab=NG}
N 1050 180 1070 180 {lab=NG}
N 1050 180 1050 330 {lab=NG}
N 1050 330 1210 330 {lab=NG}
N 1210 180 1210 330 {lab=NG}
N 1210 180 1230 180 {lab=NG}
C {sky130_fd_pr/nfet_01v8.sym} 1090 180 0 0 {name=MOT[3:0] W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {IB_TIA, four copies of XMN1} 1130 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1110 180 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1110 210 0 1 {name=l53 sig_type=std_logic lab=VSS}
N 1110 -140 1110 150 {lab=IB_TIA}
C {sky130_fd_pr/nfet_01v8.sym} 1250 180 0 0 {name=MOV W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {IB_VI, one copy of XMN1} 1230 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1270 180 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1270 210 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 1270 -140 1270 150 {lab=IB_VI}
