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
L 4 -100 300 100 300 {}
L 4 -100 -20 -100 300 {}
L 4 100 -20 100 300 {}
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
B 5 -122.5 57.5 -117.5 62.5 {name=RSTSW dir=in}
L 4 -120 60 -100 60 {}
T {RSTSW} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VREFA dir=in}
L 4 -120 80 -100 80 {}
T {VREFA} -95 74 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=ISET dir=out}
L 4 120 0 100 0 {}
T {ISET} 95 -6 0 1 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=ISENSE dir=in}
L 4 -120 100 -100 100 {}
T {ISENSE} -95 94 0 0 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=SUM dir=out}
L 4 120 20 100 20 {}
T {SUM} 95 14 0 1 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=IB dir=in}
L 4 -120 120 -100 120 {}
T {IB} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=ZA7 dir=in}
L 4 -120 140 -100 140 {}
T {ZA7} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=ZA6 dir=in}
L 4 -120 160 -100 160 {}
T {ZA6} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=ZA5 dir=in}
L 4 -120 180 -100 180 {}
T {ZA5} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=ZA4 dir=in}
L 4 -120 200 -100 200 {}
T {ZA4} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=ZA3 dir=in}
L 4 -120 220 -100 220 {}
T {ZA3} -95 214 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=ZA2 dir=in}
L 4 -120 240 -100 240 {}
T {ZA2} -95 234 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=ZA1 dir=in}
L 4 -120 260 -100 260 {}
T {ZA1} -95 254 0 0 0.15 0.15 {}
B 5 -122.5 277.5 -117.5 282.5 {name=ZA0 dir=in}
L 4 -120 280 -100 280 {}
T {ZA0} -95 274 0 0 0.15 0.15 {}
