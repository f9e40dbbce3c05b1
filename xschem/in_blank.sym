v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -2.5 -137.5 2.5 {name=pad dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=tia dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=blank dir=in}
B 5 137.5 17.5 142.5 22.5 {name=vdd dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=vss dir=inout}
P 4 5 -100 -20 100 -20 100 60 -100 60 -100 -20 {}
L 4 -140 0 -100 0 {}
T {pad} -95 -6 0 0 0.2 0.2 {}
L 4 100 0 140 0 {}
T {tia} 95 -6 0 1 0.2 0.2 {}
L 4 -140 20 -100 20 {}
T {blank} -95 14 0 0 0.2 0.2 {}
L 4 100 20 140 20 {}
T {vdd} 95 14 0 1 0.2 0.2 {}
L 4 100 40 140 40 {}
T {vss} 95 34 0 1 0.2 0.2 {}
T {@symname} -40 70 0 0 0.25 0.25 {}
T {@name} -100 -40 0 0 0.2 0.2 {}
