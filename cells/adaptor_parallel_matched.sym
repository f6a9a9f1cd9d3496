v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=avdd dir=inout}
L 4 -100 -90 -80 -90 {}
T {avdd} -75 -96 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=avss dir=inout}
L 4 -100 -70 -80 -70 {}
T {avss} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=g_sample dir=in}
L 4 -100 -50 -80 -50 {}
T {g_sample} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=g_hold dir=in}
L 4 -100 -30 -80 -30 {}
T {g_hold} -75 -36 0 0 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=out_elem dir=out}
L 4 80 -90 100 -90 {}
T {out_elem} 75 -96 0 1 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=out_s dir=out}
L 4 80 -70 100 -70 {}
T {out_s} 75 -76 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=out_l1 dir=out}
L 4 80 -50 100 -50 {}
T {out_l1} 75 -56 0 1 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vbp dir=in}
L 4 -100 -10 -80 -10 {}
T {vbp} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vcp dir=in}
L 4 -100 10 -80 10 {}
T {vcp} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vcn dir=in}
L 4 -100 30 -80 30 {}
T {vcn} -75 24 0 0 0.15 0.15 {}
P 4 5 -80 -110 80 -110 80 110 -80 110 -80 -110 {}
T {@symname} -40 115 0 0 0.2 0.2 {}
T {@name} -40 -130 0 0 0.2 0.2 {}
