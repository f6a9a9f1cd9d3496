v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=avdd dir=inout}
B 5 -62.5 -82.5 -57.5 -77.5 {name=dvdd dir=inout}
B 5 -62.5 -62.5 -57.5 -57.5 {name=avss dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=code0 dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=code1 dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=code2 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=code3 dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=code4 dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=code5 dir=in}
B 5 -62.5 77.5 -57.5 82.5 {name=idac dir=in}
B 5 -62.5 97.5 -57.5 102.5 {name=out dir=inout}
L 4 -60 -100 -40 -100 {}
T {avdd} -35 -108 0 0 0.2 0.2 {}
L 4 -60 -80 -40 -80 {}
T {dvdd} -35 -88 0 0 0.2 0.2 {}
L 4 -60 -60 -40 -60 {}
T {avss} -35 -68 0 0 0.2 0.2 {}
L 4 -60 -40 -40 -40 {}
T {code0} -35 -48 0 0 0.2 0.2 {}
L 4 -60 -20 -40 -20 {}
T {code1} -35 -28 0 0 0.2 0.2 {}
L 4 -60 0 -40 0 {}
T {code2} -35 -8 0 0 0.2 0.2 {}
L 4 -60 20 -40 20 {}
T {code3} -35 12 0 0 0.2 0.2 {}
L 4 -60 40 -40 40 {}
T {code4} -35 32 0 0 0.2 0.2 {}
L 4 -60 60 -40 60 {}
T {code5} -35 52 0 0 0.2 0.2 {}
L 4 -60 80 -40 80 {}
T {idac} -35 72 0 0 0.2 0.2 {}
L 4 -60 100 -40 100 {}
T {out} -35 92 0 0 0.2 0.2 {}
P 4 5 -40 -120 40 -120 40 120 -40 120 -40 -120 {}
T {@symname} -30 125 0 0 0.2 0.2 {}
T {@name} -30 -140 0 0 0.2 0.2 {}
