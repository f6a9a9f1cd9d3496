v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=avdd dir=inout}
L 4 -80 -40 -60 -40 {}
T {avdd} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=dvdd dir=inout}
L 4 -80 -20 -60 -20 {}
T {dvdd} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=avss dir=inout}
L 4 -80 0 -60 0 {}
T {avss} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=rst_n dir=in}
L 4 -80 20 -60 20 {}
T {rst_n} -55 14 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=rst dir=out}
L 4 60 -20 80 -20 {}
T {rst} 35 -26 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=clear dir=out}
L 4 60 0 80 0 {}
T {clear} 25 -6 0 0 0.15 0.15 {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
T {@symname} -20 65 0 0 0.2 0.2 {}
T {@name} -20 -85 0 0 0.2 0.2 {}
