v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=avdd dir=inout}
B 5 -62.5 -32.5 -57.5 -27.5 {name=dvdd dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=avss dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=clk dir=in}
B 5 57.5 -52.5 62.5 -47.5 {name=phi1 dir=out}
B 5 57.5 -32.5 62.5 -27.5 {name=phi2 dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=phi1e dir=out}
B 5 57.5 7.5 62.5 12.5 {name=phi1eb dir=out}
B 5 57.5 27.5 62.5 32.5 {name=phi2e dir=out}
B 5 57.5 47.5 62.5 52.5 {name=phi2eb dir=out}
B 5 -62.5 27.5 -57.5 32.5 {name=rst_n dir=in}
B 5 -62.5 47.5 -57.5 52.5 {name=rst dir=in}
L 4 -60 -50 -40 -50 {}
T {avdd} -35 -58 0 0 0.2 0.2 {}
L 4 -60 -30 -40 -30 {}
T {dvdd} -35 -38 0 0 0.2 0.2 {}
L 4 -60 -10 -40 -10 {}
T {avss} -35 -18 0 0 0.2 0.2 {}
L 4 -60 10 -40 10 {}
T {clk} -35 2 0 0 0.2 0.2 {}
L 4 -60 30 -40 30 {}
T {rst_n} -35 22 0 0 0.2 0.2 {}
L 4 -60 50 -40 50 {}
T {rst} -35 42 0 0 0.2 0.2 {}
L 4 40 -50 60 -50 {}
T {phi1} 35 -58 0 1 0.2 0.2 {}
L 4 40 -30 60 -30 {}
T {phi2} 35 -38 0 1 0.2 0.2 {}
L 4 40 -10 60 -10 {}
T {phi1e} 35 -18 0 1 0.2 0.2 {}
L 4 40 10 60 10 {}
T {phi1eb} 35 2 0 1 0.2 0.2 {}
L 4 40 30 60 30 {}
T {phi2e} 35 22 0 1 0.2 0.2 {}
L 4 40 50 60 50 {}
T {phi2eb} 35 42 0 1 0.2 0.2 {}
P 4 5 -40 -70 40 -70 40 70 -40 70 -40 -70 {}
T {@symname} -30 75 0 0 0.2 0.2 {}
T {@name} -30 -90 0 0 0.2 0.2 {}
