v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -142.5 -2.5 -137.5 2.5 {name=iref dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=ibgm dir=out}
B 5 137.5 17.5 142.5 22.5 {name=ibtia dir=out}
B 5 137.5 37.5 142.5 42.5 {name=ibbuf dir=out}
B 5 137.5 57.5 142.5 62.5 {name=ibota dir=out}
B 5 137.5 77.5 142.5 82.5 {name=ibdac dir=out}
B 5 137.5 97.5 142.5 102.5 {name=ibdc dir=out}
B 5 137.5 117.5 142.5 122.5 {name=vdd dir=inout}
B 5 137.5 137.5 142.5 142.5 {name=vss dir=inout}
P 4 5 -100 -20 100 -20 100 160 -100 160 -100 -20 {}
L 4 -140 0 -100 0 {}
T {iref} -95 -6 0 0 0.2 0.2 {}
L 4 100 0 140 0 {}
T {ibgm} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 140 20 {}
T {ibtia} 95 14 0 1 0.2 0.2 {}
L 4 100 40 140 40 {}
T {ibbuf} 95 34 0 1 0.2 0.2 {}
L 4 100 60 140 60 {}
T {ibota} 95 54 0 1 0.2 0.2 {}
L 4 100 80 140 80 {}
T {ibdac} 95 74 0 1 0.2 0.2 {}
L 4 100 100 140 100 {}
T {ibdc} 95 94 0 1 0.2 0.2 {}
L 4 100 120 140 120 {}
T {vdd} 95 114 0 1 0.2 0.2 {}
L 4 100 140 140 140 {}
T {vss} 95 134 0 1 0.2 0.2 {}
T {@symname} -40 170 0 0 0.25 0.25 {}
T {@name} -100 -40 0 0 0.2 0.2 {}
