v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {written by lib/aursar/schematic/} -80 -90 0 0 0.2 0.2 {}
P 4 5 -80 -30 80 -30 80 30 -80 30 -80 -30 {}
T {@symname} -70 -10 0 0 0.25 0.25 {}
T {@name} -70 -50 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vin dir=in}
L 4 -100 -10 -80 -10 {}
T {vin} -75 -16 0 0 0.12 0.12 {}
B 5 -102.5 7.5 -97.5 12.5 {name=clk dir=in}
L 4 -100 10 -80 10 {}
T {clk} -75 4 0 0 0.12 0.12 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vout dir=inout}
L 4 80 -10 100 -10 {}
T {vout} 75 -16 0 1 0.12 0.12 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
L 4 0 -30 0 -50 {}
T {vdd} 5 -28 0 0 0.12 0.12 {}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
L 4 0 30 0 50 {}
T {vss} 5 12 0 0 0.12 0.12 {}
