v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cayro_bias (drawn from a netlist by tools/spice2sch.py)} 0 -260 0 0 0.5 0.5 {}
T {power-down inverter} 0 -220 0 0 0.25 0.25 {}
T {beta multiplier core} 0 -200 0 0 0.25 0.25 {}
T {start-up} 0 -180 0 0 0.25 0.25 {}
T {power-down clamps} 0 -160 0 0 0.25 0.25 {}
T {output sinks} 0 -140 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 140 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 200 0 0 {name=p3 lab=PD}
C {devices/opin.sym} -200 230 0 0 {name=p4 lab=IB_TIA}
C {devices/opin.sym} -200 260 0 0 {name=p5 lab=IB_VI}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MPI W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l1 lab=PDB}
C {devices/lab_pin.sym} 180 260 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 260 0 1 {name=l4 lab=VDD}
T {L >= 0.35 keeps it dark in power-down} 270 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 260 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 230 0 1 {name=l5 lab=PDB}
C {devices/lab_pin.sym} 600 260 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 640 290 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 640 260 0 1 {name=l8 lab=VSS}
T {minimum logic device} 690 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=MP1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l9 lab=NG}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l10 lab=PG}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l12 lab=VDD}
T {mirror pair, long L for matching and output impedance} 1110 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 260 0 0 {name=MP2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 290 0 1 {name=l13 lab=PG}
C {devices/lab_pin.sym} 1440 260 0 0 {name=l14 lab=PG}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1480 260 0 1 {name=l16 lab=VDD}
T {mirror diode, same size as XMP1} 1530 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 260 0 0 {name=MN1 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l17 lab=NG}
C {devices/lab_pin.sym} 1860 260 0 0 {name=l18 lab=NG}
C {devices/lab_pin.sym} 1900 290 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1900 260 0 1 {name=l20 lab=VSS}
T {diode, near weak inversion at 0.25 uA} 1950 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 260 0 0 {name=MN2A W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l21 lab=PG}
C {devices/lab_pin.sym} 2280 260 0 0 {name=l22 lab=NG}
C {devices/lab_pin.sym} 2320 290 0 1 {name=l23 lab=NR}
C {devices/lab_pin.sym} 2320 260 0 1 {name=l24 lab=VSS}
T {one of four copies of XMN1, K = 4} 2370 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=MN2B W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 1 {name=l25 lab=PG}
C {devices/lab_pin.sym} 180 460 0 0 {name=l26 lab=NG}
C {devices/lab_pin.sym} 220 490 0 1 {name=l27 lab=NR}
C {devices/lab_pin.sym} 220 460 0 1 {name=l28 lab=VSS}
T {K = 4} 270 420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 460 0 0 {name=MN2C W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 430 0 1 {name=l29 lab=PG}
C {devices/lab_pin.sym} 600 460 0 0 {name=l30 lab=NG}
C {devices/lab_pin.sym} 640 490 0 1 {name=l31 lab=NR}
C {devices/lab_pin.sym} 640 460 0 1 {name=l32 lab=VSS}
T {K = 4} 690 420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 460 0 0 {name=MN2D W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l33 lab=PG}
C {devices/lab_pin.sym} 1020 460 0 0 {name=l34 lab=NG}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l35 lab=NR}
C {devices/lab_pin.sym} 1060 460 0 1 {name=l36 lab=VSS}
T {K = 4} 1110 420 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1460 460 0 0 {name=R1 L=27 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 490 0 0 {name=l37 lab=NR}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1440 460 0 0 {name=l39 lab=VSS}
T {sets 0.25 uA per branch} 1530 420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 460 0 0 {name=MPX W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 490 0 1 {name=l40 lab=X}
C {devices/lab_pin.sym} 1860 460 0 0 {name=l41 lab=PDB}
C {devices/lab_pin.sym} 1900 430 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1900 460 0 1 {name=l43 lab=VDD}
T {precharges X high in power-down} 1950 420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 460 0 0 {name=MS1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l44 lab=PG}
C {devices/lab_pin.sym} 2280 460 0 0 {name=l45 lab=X}
C {devices/lab_pin.sym} 2320 490 0 1 {name=l46 lab=NS}
C {devices/lab_pin.sym} 2320 460 0 1 {name=l47 lab=VSS}
T {pulls PG down at release until the core runs} 2370 420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 660 0 0 {name=MS2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 1 {name=l48 lab=NS}
C {devices/lab_pin.sym} 180 660 0 0 {name=l49 lab=PDB}
C {devices/lab_pin.sym} 220 690 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 220 660 0 1 {name=l51 lab=VSS}
T {keeps the kick off in power-down} 270 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 660 0 0 {name=MS3 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 630 0 1 {name=l52 lab=X}
C {devices/lab_pin.sym} 600 660 0 0 {name=l53 lab=NG}
C {devices/lab_pin.sym} 640 690 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 640 660 0 1 {name=l55 lab=VSS}
T {discharges X once NG is up, ending the kick, and outruns the X pull-up stack four times over} 690 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 660 0 0 {name=MPD W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l56 lab=PG}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l57 lab=PDB}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1060 660 0 1 {name=l59 lab=VDD}
T {PMOS gates to VDD in power-down} 1110 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 660 0 0 {name=MND W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 630 0 1 {name=l60 lab=NG}
C {devices/lab_pin.sym} 1440 660 0 0 {name=l61 lab=PD}
C {devices/lab_pin.sym} 1480 690 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1480 660 0 1 {name=l63 lab=VSS}
T {NMOS gates to VSS in power-down, long L for low leakage} 1530 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 660 0 0 {name=MOT1 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 630 0 1 {name=l64 lab=IB_TIA}
C {devices/lab_pin.sym} 1860 660 0 0 {name=l65 lab=NG}
C {devices/lab_pin.sym} 1900 690 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1900 660 0 1 {name=l67 lab=VSS}
T {IB_TIA copy 1 of 4 of XMN1} 1950 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 660 0 0 {name=MOT2 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l68 lab=IB_TIA}
C {devices/lab_pin.sym} 2280 660 0 0 {name=l69 lab=NG}
C {devices/lab_pin.sym} 2320 690 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 2320 660 0 1 {name=l71 lab=VSS}
T {IB_TIA copy 2 of 4} 2370 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 860 0 0 {name=MOT3 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 830 0 1 {name=l72 lab=IB_TIA}
C {devices/lab_pin.sym} 180 860 0 0 {name=l73 lab=NG}
C {devices/lab_pin.sym} 220 890 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 220 860 0 1 {name=l75 lab=VSS}
T {IB_TIA copy 3 of 4} 270 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 860 0 0 {name=MOT4 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 830 0 1 {name=l76 lab=IB_TIA}
C {devices/lab_pin.sym} 600 860 0 0 {name=l77 lab=NG}
C {devices/lab_pin.sym} 640 890 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 640 860 0 1 {name=l79 lab=VSS}
T {IB_TIA copy 4 of 4} 690 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 860 0 0 {name=MOV W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l80 lab=IB_VI}
C {devices/lab_pin.sym} 1020 860 0 0 {name=l81 lab=NG}
C {devices/lab_pin.sym} 1060 890 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1060 860 0 1 {name=l83 lab=VSS}
T {IB_VI, one copy of XMN1} 1110 820 0 0 0.18 0.18 {}
C {devices/capa.sym} 1460 860 0 0 {name=C_wng value=10f m=1}
C {devices/lab_pin.sym} 1460 830 0 0 {name=l84 lab=NG}
C {devices/lab_pin.sym} 1460 890 0 0 {name=l85 lab=VSS}
T {wire estimate} 1530 820 0 0 0.18 0.18 {}
C {devices/capa.sym} 1880 860 0 0 {name=C_wpg value=5f m=1}
C {devices/lab_pin.sym} 1880 830 0 0 {name=l86 lab=PG}
C {devices/lab_pin.sym} 1880 890 0 0 {name=l87 lab=VSS}
T {wire estimate} 1950 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1060 0 0 {name=MSU W=0.55 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l200 lab=X}
C {devices/lab_pin.sym} 180 1060 0 0 {name=l201 lab=PD}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l202 lab=XU1}
C {devices/lab_pin.sym} 220 1060 0 1 {name=l203 lab=VDD}
T {pulls X up whenever the core carries no current, whatever PD did; about 0.2 uA at tt} 270 1020 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1060 0 0 {name=MSV W=0.55 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1090 0 1 {name=l204 lab=XU1}
C {devices/lab_pin.sym} 600 1060 0 0 {name=l205 lab=PD}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l206 lab=XU2}
C {devices/lab_pin.sym} 640 1060 0 1 {name=l207 lab=VDD}
T {second of three, W 0.55 because the W 0.42 L 20 bin fails parameter checks at ss} 690 1020 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1060 0 0 {name=MSW W=0.55 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1090 0 1 {name=l208 lab=XU2}
C {devices/lab_pin.sym} 1020 1060 0 0 {name=l209 lab=PD}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l210 lab=VDD}
C {devices/lab_pin.sym} 1060 1060 0 1 {name=l211 lab=VDD}
T {third of three, gates at PD so the stack is dark in power-down} 1110 1020 0 0 0.18 0.18 {}
C {devices/capa.sym} 1460 1060 0 0 {name=C_wx value=3f m=1}
C {devices/lab_pin.sym} 1460 1030 0 0 {name=l212 lab=X}
C {devices/lab_pin.sym} 1460 1090 0 0 {name=l213 lab=VSS}
T {wire estimate} 1530 1020 0 0 0.18 0.18 {}
