v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {written by lib/aursar/schematic/} -80 -360 0 0 0.2 0.2 {}
P 4 5 -80 -300 80 -300 80 300 -80 300 -80 -300 {}
T {@symname} -70 -10 0 0 0.25 0.25 {}
T {@name} -70 -320 0 0 0.2 0.2 {}
B 5 97.5 -282.5 102.5 -277.5 {name=topp dir=inout}
L 4 80 -280 100 -280 {}
T {topp} 75 -286 0 1 0.12 0.12 {}
B 5 97.5 -262.5 102.5 -257.5 {name=topn dir=inout}
L 4 80 -260 100 -260 {}
T {topn} 75 -266 0 1 0.12 0.12 {}
B 5 -102.5 -282.5 -97.5 -277.5 {name=ph6 dir=in}
L 4 -100 -280 -80 -280 {}
T {ph6} -75 -286 0 0 0.12 0.12 {}
B 5 -102.5 -262.5 -97.5 -257.5 {name=pl6 dir=in}
L 4 -100 -260 -80 -260 {}
T {pl6} -75 -266 0 0 0.12 0.12 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=ph5 dir=in}
L 4 -100 -240 -80 -240 {}
T {ph5} -75 -246 0 0 0.12 0.12 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=pl5 dir=in}
L 4 -100 -220 -80 -220 {}
T {pl5} -75 -226 0 0 0.12 0.12 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=ph4 dir=in}
L 4 -100 -200 -80 -200 {}
T {ph4} -75 -206 0 0 0.12 0.12 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=pl4 dir=in}
L 4 -100 -180 -80 -180 {}
T {pl4} -75 -186 0 0 0.12 0.12 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=ph3 dir=in}
L 4 -100 -160 -80 -160 {}
T {ph3} -75 -166 0 0 0.12 0.12 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=pl3 dir=in}
L 4 -100 -140 -80 -140 {}
T {pl3} -75 -146 0 0 0.12 0.12 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=ph2 dir=in}
L 4 -100 -120 -80 -120 {}
T {ph2} -75 -126 0 0 0.12 0.12 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=pl2 dir=in}
L 4 -100 -100 -80 -100 {}
T {pl2} -75 -106 0 0 0.12 0.12 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=ph1 dir=in}
L 4 -100 -80 -80 -80 {}
T {ph1} -75 -86 0 0 0.12 0.12 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=pl1 dir=in}
L 4 -100 -60 -80 -60 {}
T {pl1} -75 -66 0 0 0.12 0.12 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=p0 dir=in}
L 4 -100 -40 -80 -40 {}
T {p0} -75 -46 0 0 0.12 0.12 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=nh6 dir=in}
L 4 -100 -20 -80 -20 {}
T {nh6} -75 -26 0 0 0.12 0.12 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=nl6 dir=in}
L 4 -100 0 -80 0 {}
T {nl6} -75 -6 0 0 0.12 0.12 {}
B 5 -102.5 17.5 -97.5 22.5 {name=nh5 dir=in}
L 4 -100 20 -80 20 {}
T {nh5} -75 14 0 0 0.12 0.12 {}
B 5 -102.5 37.5 -97.5 42.5 {name=nl5 dir=in}
L 4 -100 40 -80 40 {}
T {nl5} -75 34 0 0 0.12 0.12 {}
B 5 -102.5 57.5 -97.5 62.5 {name=nh4 dir=in}
L 4 -100 60 -80 60 {}
T {nh4} -75 54 0 0 0.12 0.12 {}
B 5 -102.5 77.5 -97.5 82.5 {name=nl4 dir=in}
L 4 -100 80 -80 80 {}
T {nl4} -75 74 0 0 0.12 0.12 {}
B 5 -102.5 97.5 -97.5 102.5 {name=nh3 dir=in}
L 4 -100 100 -80 100 {}
T {nh3} -75 94 0 0 0.12 0.12 {}
B 5 -102.5 117.5 -97.5 122.5 {name=nl3 dir=in}
L 4 -100 120 -80 120 {}
T {nl3} -75 114 0 0 0.12 0.12 {}
B 5 -102.5 137.5 -97.5 142.5 {name=nh2 dir=in}
L 4 -100 140 -80 140 {}
T {nh2} -75 134 0 0 0.12 0.12 {}
B 5 -102.5 157.5 -97.5 162.5 {name=nl2 dir=in}
L 4 -100 160 -80 160 {}
T {nl2} -75 154 0 0 0.12 0.12 {}
B 5 -102.5 177.5 -97.5 182.5 {name=nh1 dir=in}
L 4 -100 180 -80 180 {}
T {nh1} -75 174 0 0 0.12 0.12 {}
B 5 -102.5 197.5 -97.5 202.5 {name=nl1 dir=in}
L 4 -100 200 -80 200 {}
T {nl1} -75 194 0 0 0.12 0.12 {}
B 5 -102.5 217.5 -97.5 222.5 {name=n0 dir=in}
L 4 -100 220 -80 220 {}
T {n0} -75 214 0 0 0.12 0.12 {}
B 5 -102.5 237.5 -97.5 242.5 {name=trim0 dir=in}
L 4 -100 240 -80 240 {}
T {trim0} -75 234 0 0 0.12 0.12 {}
B 5 -102.5 257.5 -97.5 262.5 {name=trim1 dir=in}
L 4 -100 260 -80 260 {}
T {trim1} -75 254 0 0 0.12 0.12 {}
B 5 -102.5 277.5 -97.5 282.5 {name=trim2 dir=in}
L 4 -100 280 -80 280 {}
T {trim2} -75 274 0 0 0.12 0.12 {}
B 5 -2.5 -322.5 2.5 -317.5 {name=vdd dir=inout}
L 4 0 -300 0 -320 {}
T {vdd} 5 -298 0 0 0.12 0.12 {}
B 5 -2.5 317.5 2.5 322.5 {name=vss dir=inout}
L 4 0 300 0 320 {}
T {vss} 5 282 0 0 0.12 0.12 {}
