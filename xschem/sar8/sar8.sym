v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {written by lib/aursar/schematic/} -80 -160 0 0 0.2 0.2 {}
P 4 5 -80 -100 80 -100 80 100 -80 100 -80 -100 {}
T {@symname} -70 -10 0 0 0.25 0.25 {}
T {@name} -70 -120 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vinp dir=in}
L 4 -100 -80 -80 -80 {}
T {vinp} -75 -86 0 0 0.12 0.12 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vinn dir=in}
L 4 -100 -60 -80 -60 {}
T {vinn} -75 -66 0 0 0.12 0.12 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=clk dir=in}
L 4 -100 -40 -80 -40 {}
T {clk} -75 -46 0 0 0.12 0.12 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=trim2 dir=in}
L 4 -100 -20 -80 -20 {}
T {trim2} -75 -26 0 0 0.12 0.12 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=trim1 dir=in}
L 4 -100 0 -80 0 {}
T {trim1} -75 -6 0 0 0.12 0.12 {}
B 5 -102.5 17.5 -97.5 22.5 {name=trim0 dir=in}
L 4 -100 20 -80 20 {}
T {trim0} -75 14 0 0 0.12 0.12 {}
B 5 97.5 -82.5 102.5 -77.5 {name=d7 dir=out}
L 4 80 -80 100 -80 {}
T {d7} 75 -86 0 1 0.12 0.12 {}
B 5 97.5 -62.5 102.5 -57.5 {name=d6 dir=out}
L 4 80 -60 100 -60 {}
T {d6} 75 -66 0 1 0.12 0.12 {}
B 5 97.5 -42.5 102.5 -37.5 {name=d5 dir=out}
L 4 80 -40 100 -40 {}
T {d5} 75 -46 0 1 0.12 0.12 {}
B 5 97.5 -22.5 102.5 -17.5 {name=d4 dir=out}
L 4 80 -20 100 -20 {}
T {d4} 75 -26 0 1 0.12 0.12 {}
B 5 97.5 -2.5 102.5 2.5 {name=d3 dir=out}
L 4 80 0 100 0 {}
T {d3} 75 -6 0 1 0.12 0.12 {}
B 5 97.5 17.5 102.5 22.5 {name=d2 dir=out}
L 4 80 20 100 20 {}
T {d2} 75 14 0 1 0.12 0.12 {}
B 5 97.5 37.5 102.5 42.5 {name=d1 dir=out}
L 4 80 40 100 40 {}
T {d1} 75 34 0 1 0.12 0.12 {}
B 5 97.5 57.5 102.5 62.5 {name=d0 dir=out}
L 4 80 60 100 60 {}
T {d0} 75 54 0 1 0.12 0.12 {}
B 5 97.5 77.5 102.5 82.5 {name=done dir=out}
L 4 80 80 100 80 {}
T {done} 75 74 0 1 0.12 0.12 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -100 0 -120 {}
T {vdd} 5 -98 0 0 0.12 0.12 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {vss} 5 82 0 0 0.12 0.12 {}
