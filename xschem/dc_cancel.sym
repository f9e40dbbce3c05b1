v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -2.5 -137.5 2.5 {name=outp dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=outn dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=blank dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=ib dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=ctl dir=out}
B 5 137.5 17.5 142.5 22.5 {name=gate dir=in}
B 5 137.5 37.5 142.5 42.5 {name=pd dir=inout}
B 5 137.5 57.5 142.5 62.5 {name=vdd dir=inout}
B 5 137.5 77.5 142.5 82.5 {name=vss dir=inout}
P 4 5 -100 -20 100 -20 100 100 -100 100 -100 -20 {}
L 4 -140 0 -100 0 {}
T {outp} -95 -6 0 0 0.2 0.2 {}
L 4 -140 20 -100 20 {}
T {outn} -95 14 0 0 0.2 0.2 {}
L 4 -140 40 -100 40 {}
T {blank} -95 34 0 0 0.2 0.2 {}
L 4 -140 60 -100 60 {}
T {ib} -95 54 0 0 0.2 0.2 {}
L 4 140 0 100 0 {}
T {ctl} 95 -6 0 1 0.2 0.2 {}
L 4 140 20 100 20 {}
T {gate} 95 14 0 1 0.2 0.2 {}
L 4 140 40 100 40 {}
T {pd} 95 34 0 1 0.2 0.2 {}
L 4 140 60 100 60 {}
T {vdd} 95 54 0 1 0.2 0.2 {}
L 4 140 80 100 80 {}
T {vss} 95 74 0 1 0.2 0.2 {}
T {@symname} -40 110 0 0 0.25 0.25 {}
T {@name} -100 -40 0 0 0.2 0.2 {}
