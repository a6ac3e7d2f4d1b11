v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {written by lib/aursar/schematic/} -60 -120 0 0 0.2 0.2 {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
T {@symname} -50 -10 0 0 0.25 0.25 {}
T {@name} -50 -100 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
L 4 -80 -40 -60 -40 {}
T {inp} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=in}
L 4 -80 0 -60 0 {}
T {inn} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=clk dir=in}
L 4 -80 40 -60 40 {}
T {clk} -55 34 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
L 4 60 -20 80 -20 {}
T {outp} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out}
L 4 60 20 80 20 {}
T {outn} 55 14 0 1 0.15 0.15 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -80 0 -100 {}
T {vdd} 5 -78 0 0 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {vss} 5 62 0 0 0.15 0.15 {}
