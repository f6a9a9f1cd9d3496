v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=avdd dir=inout}
L 4 -80 -80 -60 -80 {}
T {avdd} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=avss dir=inout}
L 4 -80 -60 -60 -60 {}
T {avss} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=io dir=inout}
L 4 -80 -40 -60 -40 {}
T {io} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=gate dir=inout}
L 4 -80 -20 -60 -20 {}
T {gate} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=phi_s dir=in}
L 4 -80 0 -60 0 {}
T {phi_s} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=phi_sb dir=in}
L 4 -80 20 -60 20 {}
T {phi_sb} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vbp dir=in}
L 4 -80 40 -60 40 {}
T {vbp} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vcp dir=in}
L 4 -80 60 -60 60 {}
T {vcp} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vcn dir=in}
L 4 -80 80 -60 80 {}
T {vcn} -55 74 0 0 0.15 0.15 {}
P 4 5 -60 -100 60 -100 60 100 -60 100 -60 -100 {}
T {@symname} -20 105 0 0 0.2 0.2 {}
T {@name} -20 -125 0 0 0.2 0.2 {}
