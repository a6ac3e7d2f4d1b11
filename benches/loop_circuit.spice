Xlogic clk outp outn clkc lclks
+ lph6 lpl6 lph5 lpl5 lph4 lpl4 lph3 lpl3 lph2 lpl2 lph1 lpl1 lp0 lnh6 lnl6 lnh5 lnl5 lnh4 lnl4
+ lnh3 lnl3 lnh2 lnl2 lnh1 lnl1 ln0 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0 ldone vdd 0 sar8_logic

* the comparator is the only load of clkc and drives the logic directly
Xcomp inp inn clkc outp outn vdd 0 sar8_comparator

* loads: the clock inputs of both switches, the receiver on every output
Cclks lclks 0 {clks_load}
Cd7 ld7 0 {output_load}
Cd6 ld6 0 {output_load}
Cd5 ld5 0 {output_load}
Cd4 ld4 0 {output_load}
Cd3 ld3 0 {output_load}
Cd2 ld2 0 {output_load}
Cd1 ld1 0 {output_load}
Cd0 ld0 0 {output_load}
Cdone ldone 0 {output_load}

* the drivers of both arrays, each into the bottom-plate load of its half
.subckt driver in out vdd wn=1u ngn=1 wp=1u ngp=1 load=1f
XMP out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
XMN out in 0 0 sg13_lv_nmos w={wn} l=0.13u ng={ngn}
C1 out 0 {load}
.ends
Xdph6 lph6 bph6 vdd driver wn={driver_6_nmos_w} ngn={driver_6_nmos_ng} wp={driver_6_pmos_w} ngp={driver_6_pmos_ng} load={driver_6_load}
Xdpl6 lpl6 bpl6 vdd driver wn={driver_6_nmos_w} ngn={driver_6_nmos_ng} wp={driver_6_pmos_w} ngp={driver_6_pmos_ng} load={driver_6_load}
Xdph5 lph5 bph5 vdd driver wn={driver_5_nmos_w} ngn={driver_5_nmos_ng} wp={driver_5_pmos_w} ngp={driver_5_pmos_ng} load={driver_5_load}
Xdpl5 lpl5 bpl5 vdd driver wn={driver_5_nmos_w} ngn={driver_5_nmos_ng} wp={driver_5_pmos_w} ngp={driver_5_pmos_ng} load={driver_5_load}
Xdph4 lph4 bph4 vdd driver wn={driver_4_nmos_w} ngn={driver_4_nmos_ng} wp={driver_4_pmos_w} ngp={driver_4_pmos_ng} load={driver_4_load}
Xdpl4 lpl4 bpl4 vdd driver wn={driver_4_nmos_w} ngn={driver_4_nmos_ng} wp={driver_4_pmos_w} ngp={driver_4_pmos_ng} load={driver_4_load}
Xdph3 lph3 bph3 vdd driver wn={driver_3_nmos_w} ngn={driver_3_nmos_ng} wp={driver_3_pmos_w} ngp={driver_3_pmos_ng} load={driver_3_load}
Xdpl3 lpl3 bpl3 vdd driver wn={driver_3_nmos_w} ngn={driver_3_nmos_ng} wp={driver_3_pmos_w} ngp={driver_3_pmos_ng} load={driver_3_load}
Xdph2 lph2 bph2 vdd driver wn={driver_2_nmos_w} ngn={driver_2_nmos_ng} wp={driver_2_pmos_w} ngp={driver_2_pmos_ng} load={driver_2_load}
Xdpl2 lpl2 bpl2 vdd driver wn={driver_2_nmos_w} ngn={driver_2_nmos_ng} wp={driver_2_pmos_w} ngp={driver_2_pmos_ng} load={driver_2_load}
Xdph1 lph1 bph1 vdd driver wn={driver_1_nmos_w} ngn={driver_1_nmos_ng} wp={driver_1_pmos_w} ngp={driver_1_pmos_ng} load={driver_1_load}
Xdpl1 lpl1 bpl1 vdd driver wn={driver_1_nmos_w} ngn={driver_1_nmos_ng} wp={driver_1_pmos_w} ngp={driver_1_pmos_ng} load={driver_1_load}
Xdp0 lp0 bp0 vdd driver wn={driver_0_nmos_w} ngn={driver_0_nmos_ng} wp={driver_0_pmos_w} ngp={driver_0_pmos_ng} load={driver_0_load}
Xdnh6 lnh6 bnh6 vdd driver wn={driver_6_nmos_w} ngn={driver_6_nmos_ng} wp={driver_6_pmos_w} ngp={driver_6_pmos_ng} load={driver_6_load}
Xdnl6 lnl6 bnl6 vdd driver wn={driver_6_nmos_w} ngn={driver_6_nmos_ng} wp={driver_6_pmos_w} ngp={driver_6_pmos_ng} load={driver_6_load}
Xdnh5 lnh5 bnh5 vdd driver wn={driver_5_nmos_w} ngn={driver_5_nmos_ng} wp={driver_5_pmos_w} ngp={driver_5_pmos_ng} load={driver_5_load}
Xdnl5 lnl5 bnl5 vdd driver wn={driver_5_nmos_w} ngn={driver_5_nmos_ng} wp={driver_5_pmos_w} ngp={driver_5_pmos_ng} load={driver_5_load}
Xdnh4 lnh4 bnh4 vdd driver wn={driver_4_nmos_w} ngn={driver_4_nmos_ng} wp={driver_4_pmos_w} ngp={driver_4_pmos_ng} load={driver_4_load}
Xdnl4 lnl4 bnl4 vdd driver wn={driver_4_nmos_w} ngn={driver_4_nmos_ng} wp={driver_4_pmos_w} ngp={driver_4_pmos_ng} load={driver_4_load}
Xdnh3 lnh3 bnh3 vdd driver wn={driver_3_nmos_w} ngn={driver_3_nmos_ng} wp={driver_3_pmos_w} ngp={driver_3_pmos_ng} load={driver_3_load}
Xdnl3 lnl3 bnl3 vdd driver wn={driver_3_nmos_w} ngn={driver_3_nmos_ng} wp={driver_3_pmos_w} ngp={driver_3_pmos_ng} load={driver_3_load}
Xdnh2 lnh2 bnh2 vdd driver wn={driver_2_nmos_w} ngn={driver_2_nmos_ng} wp={driver_2_pmos_w} ngp={driver_2_pmos_ng} load={driver_2_load}
Xdnl2 lnl2 bnl2 vdd driver wn={driver_2_nmos_w} ngn={driver_2_nmos_ng} wp={driver_2_pmos_w} ngp={driver_2_pmos_ng} load={driver_2_load}
Xdnh1 lnh1 bnh1 vdd driver wn={driver_1_nmos_w} ngn={driver_1_nmos_ng} wp={driver_1_pmos_w} ngp={driver_1_pmos_ng} load={driver_1_load}
Xdnl1 lnl1 bnl1 vdd driver wn={driver_1_nmos_w} ngn={driver_1_nmos_ng} wp={driver_1_pmos_w} ngp={driver_1_pmos_ng} load={driver_1_load}
Xdn0 ln0 bn0 vdd driver wn={driver_0_nmos_w} ngn={driver_0_nmos_ng} wp={driver_0_pmos_w} ngp={driver_0_pmos_ng} load={driver_0_load}

* residue in LSB from the bottom plates: a half of bit k moves its top plate by
* 2^(k-1) LSB, a p plate falling lowers the difference and an n plate falling raises it
Bres res 0 V={v(vin)
+ - 32*((1-v(bph6)/vdd) - v(bpl6)/vdd) + 32*((1-v(bnh6)/vdd) - v(bnl6)/vdd)
+ - 16*((1-v(bph5)/vdd) - v(bpl5)/vdd) + 16*((1-v(bnh5)/vdd) - v(bnl5)/vdd)
+ - 8*((1-v(bph4)/vdd) - v(bpl4)/vdd) + 8*((1-v(bnh4)/vdd) - v(bnl4)/vdd)
+ - 4*((1-v(bph3)/vdd) - v(bpl3)/vdd) + 4*((1-v(bnh3)/vdd) - v(bnl3)/vdd)
+ - 2*((1-v(bph2)/vdd) - v(bpl2)/vdd) + 2*((1-v(bnh2)/vdd) - v(bnl2)/vdd)
+ - 1*((1-v(bph1)/vdd) - v(bpl1)/vdd) + 1*((1-v(bnh1)/vdd) - v(bnl1)/vdd)
+ - (1-v(bp0)/vdd) + (1-v(bn0)/vdd)}

* the residue as a differential voltage around the common mode
Binp inp 0 V={vcm + v(res)*lsb_v/2}
Binn inn 0 V={vcm - v(res)*lsb_v/2}
