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
L 4 -100 140 100 140 {}
L 4 -100 -20 -100 140 {}
L 4 100 -20 100 140 {}
T {@symname} -90 -40 0 0 0.3 0.3 {}
T {@name} 100 -40 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=CLKC dir=in}
L 4 -120 40 -100 40 {}
T {CLKC} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=INP dir=in}
L 4 -120 60 -100 60 {}
T {INP} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VREFA dir=inout}
L 4 -120 80 -100 80 {}
T {VREFA} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=TOPRST dir=in}
L 4 -120 100 -100 100 {}
T {TOPRST} -95 94 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
L 4 120 0 100 0 {}
T {OUT} 95 -6 0 1 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=IBP dir=in}
L 4 -120 120 -100 120 {}
T {IBP} -95 114 0 0 0.15 0.15 {}
