v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {written by lib/aursar/schematic/} -80 -440 0 0 0.2 0.2 {}
P 4 5 -80 -380 80 -380 80 380 -80 380 -80 -380 {}
T {@symname} -70 -10 0 0 0.25 0.25 {}
T {@name} -70 -400 0 0 0.2 0.2 {}
B 5 -102.5 -362.5 -97.5 -357.5 {name=clk dir=in}
L 4 -100 -360 -80 -360 {}
T {clk} -75 -366 0 0 0.12 0.12 {}
B 5 -102.5 -342.5 -97.5 -337.5 {name=outp dir=in}
L 4 -100 -340 -80 -340 {}
T {outp} -75 -346 0 0 0.12 0.12 {}
B 5 -102.5 -322.5 -97.5 -317.5 {name=outn dir=in}
L 4 -100 -320 -80 -320 {}
T {outn} -75 -326 0 0 0.12 0.12 {}
B 5 97.5 -362.5 102.5 -357.5 {name=clkc dir=out}
L 4 80 -360 100 -360 {}
T {clkc} 75 -366 0 1 0.12 0.12 {}
B 5 97.5 -342.5 102.5 -337.5 {name=clks dir=out}
L 4 80 -340 100 -340 {}
T {clks} 75 -346 0 1 0.12 0.12 {}
B 5 97.5 -322.5 102.5 -317.5 {name=ph6 dir=out}
L 4 80 -320 100 -320 {}
T {ph6} 75 -326 0 1 0.12 0.12 {}
B 5 97.5 -302.5 102.5 -297.5 {name=pl6 dir=out}
L 4 80 -300 100 -300 {}
T {pl6} 75 -306 0 1 0.12 0.12 {}
B 5 97.5 -282.5 102.5 -277.5 {name=ph5 dir=out}
L 4 80 -280 100 -280 {}
T {ph5} 75 -286 0 1 0.12 0.12 {}
B 5 97.5 -262.5 102.5 -257.5 {name=pl5 dir=out}
L 4 80 -260 100 -260 {}
T {pl5} 75 -266 0 1 0.12 0.12 {}
B 5 97.5 -242.5 102.5 -237.5 {name=ph4 dir=out}
L 4 80 -240 100 -240 {}
T {ph4} 75 -246 0 1 0.12 0.12 {}
B 5 97.5 -222.5 102.5 -217.5 {name=pl4 dir=out}
L 4 80 -220 100 -220 {}
T {pl4} 75 -226 0 1 0.12 0.12 {}
B 5 97.5 -202.5 102.5 -197.5 {name=ph3 dir=out}
L 4 80 -200 100 -200 {}
T {ph3} 75 -206 0 1 0.12 0.12 {}
B 5 97.5 -182.5 102.5 -177.5 {name=pl3 dir=out}
L 4 80 -180 100 -180 {}
T {pl3} 75 -186 0 1 0.12 0.12 {}
B 5 97.5 -162.5 102.5 -157.5 {name=ph2 dir=out}
L 4 80 -160 100 -160 {}
T {ph2} 75 -166 0 1 0.12 0.12 {}
B 5 97.5 -142.5 102.5 -137.5 {name=pl2 dir=out}
L 4 80 -140 100 -140 {}
T {pl2} 75 -146 0 1 0.12 0.12 {}
B 5 97.5 -122.5 102.5 -117.5 {name=ph1 dir=out}
L 4 80 -120 100 -120 {}
T {ph1} 75 -126 0 1 0.12 0.12 {}
B 5 97.5 -102.5 102.5 -97.5 {name=pl1 dir=out}
L 4 80 -100 100 -100 {}
T {pl1} 75 -106 0 1 0.12 0.12 {}
B 5 97.5 -82.5 102.5 -77.5 {name=p0 dir=out}
L 4 80 -80 100 -80 {}
T {p0} 75 -86 0 1 0.12 0.12 {}
B 5 97.5 -62.5 102.5 -57.5 {name=nh6 dir=out}
L 4 80 -60 100 -60 {}
T {nh6} 75 -66 0 1 0.12 0.12 {}
B 5 97.5 -42.5 102.5 -37.5 {name=nl6 dir=out}
L 4 80 -40 100 -40 {}
T {nl6} 75 -46 0 1 0.12 0.12 {}
B 5 97.5 -22.5 102.5 -17.5 {name=nh5 dir=out}
L 4 80 -20 100 -20 {}
T {nh5} 75 -26 0 1 0.12 0.12 {}
B 5 97.5 -2.5 102.5 2.5 {name=nl5 dir=out}
L 4 80 0 100 0 {}
T {nl5} 75 -6 0 1 0.12 0.12 {}
B 5 97.5 17.5 102.5 22.5 {name=nh4 dir=out}
L 4 80 20 100 20 {}
T {nh4} 75 14 0 1 0.12 0.12 {}
B 5 97.5 37.5 102.5 42.5 {name=nl4 dir=out}
L 4 80 40 100 40 {}
T {nl4} 75 34 0 1 0.12 0.12 {}
B 5 97.5 57.5 102.5 62.5 {name=nh3 dir=out}
L 4 80 60 100 60 {}
T {nh3} 75 54 0 1 0.12 0.12 {}
B 5 97.5 77.5 102.5 82.5 {name=nl3 dir=out}
L 4 80 80 100 80 {}
T {nl3} 75 74 0 1 0.12 0.12 {}
B 5 97.5 97.5 102.5 102.5 {name=nh2 dir=out}
L 4 80 100 100 100 {}
T {nh2} 75 94 0 1 0.12 0.12 {}
B 5 97.5 117.5 102.5 122.5 {name=nl2 dir=out}
L 4 80 120 100 120 {}
T {nl2} 75 114 0 1 0.12 0.12 {}
B 5 97.5 137.5 102.5 142.5 {name=nh1 dir=out}
L 4 80 140 100 140 {}
T {nh1} 75 134 0 1 0.12 0.12 {}
B 5 97.5 157.5 102.5 162.5 {name=nl1 dir=out}
L 4 80 160 100 160 {}
T {nl1} 75 154 0 1 0.12 0.12 {}
B 5 97.5 177.5 102.5 182.5 {name=n0 dir=out}
L 4 80 180 100 180 {}
T {n0} 75 174 0 1 0.12 0.12 {}
B 5 97.5 197.5 102.5 202.5 {name=d7 dir=out}
L 4 80 200 100 200 {}
T {d7} 75 194 0 1 0.12 0.12 {}
B 5 97.5 217.5 102.5 222.5 {name=d6 dir=out}
L 4 80 220 100 220 {}
T {d6} 75 214 0 1 0.12 0.12 {}
B 5 97.5 237.5 102.5 242.5 {name=d5 dir=out}
L 4 80 240 100 240 {}
T {d5} 75 234 0 1 0.12 0.12 {}
B 5 97.5 257.5 102.5 262.5 {name=d4 dir=out}
L 4 80 260 100 260 {}
T {d4} 75 254 0 1 0.12 0.12 {}
B 5 97.5 277.5 102.5 282.5 {name=d3 dir=out}
L 4 80 280 100 280 {}
T {d3} 75 274 0 1 0.12 0.12 {}
B 5 97.5 297.5 102.5 302.5 {name=d2 dir=out}
L 4 80 300 100 300 {}
T {d2} 75 294 0 1 0.12 0.12 {}
B 5 97.5 317.5 102.5 322.5 {name=d1 dir=out}
L 4 80 320 100 320 {}
T {d1} 75 314 0 1 0.12 0.12 {}
B 5 97.5 337.5 102.5 342.5 {name=d0 dir=out}
L 4 80 340 100 340 {}
T {d0} 75 334 0 1 0.12 0.12 {}
B 5 97.5 357.5 102.5 362.5 {name=done dir=out}
L 4 80 360 100 360 {}
T {done} 75 354 0 1 0.12 0.12 {}
B 5 -2.5 -402.5 2.5 -397.5 {name=vdd dir=inout}
L 4 0 -380 0 -400 {}
T {vdd} 5 -378 0 0 0.12 0.12 {}
B 5 -2.5 397.5 2.5 402.5 {name=vss dir=inout}
L 4 0 380 0 400 {}
T {vss} 5 362 0 0 0.12 0.12 {}
