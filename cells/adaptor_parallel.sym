v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=avdd dir=inout}
L 4 -100 -80 -80 -80 {}
T {avdd} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=avss dir=inout}
L 4 -100 -60 -80 -60 {}
T {avss} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in_term dir=inout}
L 4 -100 -40 -80 -40 {}
T {in_term} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=term_gate dir=inout}
L 4 -100 -20 -80 -20 {}
T {term_gate} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=g_sample dir=in}
L 4 -100 0 -80 0 {}
T {g_sample} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=g_hold dir=in}
L 4 -100 20 -80 20 {}
T {g_hold} -75 14 0 0 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=out_elem dir=out}
L 4 80 -80 100 -80 {}
T {out_elem} 75 -86 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=out_s dir=out}
L 4 80 -60 100 -60 {}
T {out_s} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=out_l1 dir=out}
L 4 80 -40 100 -40 {}
T {out_l1} 75 -46 0 1 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbp dir=in}
L 4 -100 40 -80 40 {}
T {vbp} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vcp dir=in}
L 4 -100 60 -80 60 {}
T {vcp} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vcn dir=in}
L 4 -100 80 -80 80 {}
T {vcn} -75 74 0 0 0.15 0.15 {}
P 4 5 -80 -100 80 -100 80 100 -80 100 -80 -100 {}
T {@symname} -40 105 0 0 0.2 0.2 {}
T {@name} -40 -120 0 0 0.2 0.2 {}
