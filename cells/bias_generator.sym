v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=avdd dir=inout}
L 4 -80 -60 -60 -60 {}
T {avdd} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=avss dir=inout}
L 4 -80 -40 -60 -40 {}
T {avss} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=iref dir=inout}
L 4 -80 -20 -60 -20 {}
T {iref} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbp dir=out}
L 4 -80 0 -60 0 {}
T {vbp} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vcp dir=out}
L 4 -80 20 -60 20 {}
T {vcp} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vcn dir=out}
L 4 -80 40 -60 40 {}
T {vcn} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=idac dir=out}
L 4 -80 60 -60 60 {}
T {idac} -55 54 0 0 0.15 0.15 {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
T {@symname} -20 85 0 0 0.2 0.2 {}
T {@name} -20 -105 0 0 0.2 0.2 {}
