v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 60 100 60 {}
L 4 -100 -20 -100 60 {}
L 4 100 -20 100 60 {}
T {@symname} -90 -40 0 0 0.3 0.3 {}
T {@name} 100 -40 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=PD dir=in}
L 4 -120 40 -100 40 {}
T {PD} -95 34 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=IB_TIA dir=out}
L 4 120 0 100 0 {}
T {IB_TIA} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=IB_VI dir=out}
L 4 120 20 100 20 {}
T {IB_VI} 95 14 0 1 0.15 0.15 {}
