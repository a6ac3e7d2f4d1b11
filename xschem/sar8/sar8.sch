v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by lib/aursar/schematic/ from the converter sizes; edit the generator, not this file} 0 -120 0 0 0.3 0.3 {}
C {sar8_switch/sar8_switch.sym} 0 0 0 0 {name=xswp}
C {lab_pin.sym} -100 -10 0 0 {name=l_xswp_1 lab=vinp}
C {lab_pin.sym} -100 10 0 0 {name=l_xswp_2 lab=clks}
C {lab_pin.sym} 100 -10 0 1 {name=l_xswp_3 lab=topp}
C {lab_pin.sym} 0 -50 0 0 {name=l_xswp_4 lab=vdd}
C {lab_pin.sym} 0 50 0 0 {name=l_xswp_5 lab=vss}
C {sar8_switch/sar8_switch.sym} 0 300 0 0 {name=xswn}
C {lab_pin.sym} -100 290 0 0 {name=l_xswn_6 lab=vinn}
C {lab_pin.sym} -100 310 0 0 {name=l_xswn_7 lab=clks}
C {lab_pin.sym} 100 290 0 1 {name=l_xswn_8 lab=topn}
C {lab_pin.sym} 0 250 0 0 {name=l_xswn_9 lab=vdd}
C {lab_pin.sym} 0 350 0 0 {name=l_xswn_10 lab=vss}
C {sar8_dac/sar8_dac.sym} 500 0 0 0 {name=xdac}
C {lab_pin.sym} 600 -280 0 1 {name=l_xdac_11 lab=topp}
C {lab_pin.sym} 600 -260 0 1 {name=l_xdac_12 lab=topn}
C {lab_pin.sym} 400 -280 0 0 {name=l_xdac_13 lab=ph6}
C {lab_pin.sym} 400 -260 0 0 {name=l_xdac_14 lab=pl6}
C {lab_pin.sym} 400 -240 0 0 {name=l_xdac_15 lab=ph5}
C {lab_pin.sym} 400 -220 0 0 {name=l_xdac_16 lab=pl5}
C {lab_pin.sym} 400 -200 0 0 {name=l_xdac_17 lab=ph4}
C {lab_pin.sym} 400 -180 0 0 {name=l_xdac_18 lab=pl4}
C {lab_pin.sym} 400 -160 0 0 {name=l_xdac_19 lab=ph3}
C {lab_pin.sym} 400 -140 0 0 {name=l_xdac_20 lab=pl3}
C {lab_pin.sym} 400 -120 0 0 {name=l_xdac_21 lab=ph2}
C {lab_pin.sym} 400 -100 0 0 {name=l_xdac_22 lab=pl2}
C {lab_pin.sym} 400 -80 0 0 {name=l_xdac_23 lab=ph1}
C {lab_pin.sym} 400 -60 0 0 {name=l_xdac_24 lab=pl1}
C {lab_pin.sym} 400 -40 0 0 {name=l_xdac_25 lab=p0}
C {lab_pin.sym} 400 -20 0 0 {name=l_xdac_26 lab=nh6}
C {lab_pin.sym} 400 0 0 0 {name=l_xdac_27 lab=nl6}
C {lab_pin.sym} 400 20 0 0 {name=l_xdac_28 lab=nh5}
C {lab_pin.sym} 400 40 0 0 {name=l_xdac_29 lab=nl5}
C {lab_pin.sym} 400 60 0 0 {name=l_xdac_30 lab=nh4}
C {lab_pin.sym} 400 80 0 0 {name=l_xdac_31 lab=nl4}
C {lab_pin.sym} 400 100 0 0 {name=l_xdac_32 lab=nh3}
C {lab_pin.sym} 400 120 0 0 {name=l_xdac_33 lab=nl3}
C {lab_pin.sym} 400 140 0 0 {name=l_xdac_34 lab=nh2}
C {lab_pin.sym} 400 160 0 0 {name=l_xdac_35 lab=nl2}
C {lab_pin.sym} 400 180 0 0 {name=l_xdac_36 lab=nh1}
C {lab_pin.sym} 400 200 0 0 {name=l_xdac_37 lab=nl1}
C {lab_pin.sym} 400 220 0 0 {name=l_xdac_38 lab=n0}
C {lab_pin.sym} 400 240 0 0 {name=l_xdac_39 lab=trim0}
C {lab_pin.sym} 400 260 0 0 {name=l_xdac_40 lab=trim1}
C {lab_pin.sym} 400 280 0 0 {name=l_xdac_41 lab=trim2}
C {lab_pin.sym} 500 -320 0 0 {name=l_xdac_42 lab=vdd}
C {lab_pin.sym} 500 320 0 0 {name=l_xdac_43 lab=vss}
C {sar8_comparator/sar8_comparator.sym} 1000 0 0 0 {name=xcmp}
C {lab_pin.sym} 920 -40 0 0 {name=l_xcmp_44 lab=topp}
C {lab_pin.sym} 920 0 0 0 {name=l_xcmp_45 lab=topn}
C {lab_pin.sym} 920 40 0 0 {name=l_xcmp_46 lab=clkc}
C {lab_pin.sym} 1080 -20 0 1 {name=l_xcmp_47 lab=outp}
C {lab_pin.sym} 1080 20 0 1 {name=l_xcmp_48 lab=outn}
C {lab_pin.sym} 1000 -100 0 0 {name=l_xcmp_49 lab=vdd}
C {lab_pin.sym} 1000 100 0 0 {name=l_xcmp_50 lab=vss}
C {sar8_logic/sar8_logic.sym} 1500 0 0 0 {name=xlogic}
C {lab_pin.sym} 1400 -360 0 0 {name=l_xlogic_51 lab=clkin}
C {lab_pin.sym} 1400 -340 0 0 {name=l_xlogic_52 lab=outp}
C {lab_pin.sym} 1400 -320 0 0 {name=l_xlogic_53 lab=outn}
C {lab_pin.sym} 1600 -360 0 1 {name=l_xlogic_54 lab=clkc}
C {lab_pin.sym} 1600 -340 0 1 {name=l_xlogic_55 lab=clks}
C {lab_pin.sym} 1600 -320 0 1 {name=l_xlogic_56 lab=ph6}
C {lab_pin.sym} 1600 -300 0 1 {name=l_xlogic_57 lab=pl6}
C {lab_pin.sym} 1600 -280 0 1 {name=l_xlogic_58 lab=ph5}
C {lab_pin.sym} 1600 -260 0 1 {name=l_xlogic_59 lab=pl5}
C {lab_pin.sym} 1600 -240 0 1 {name=l_xlogic_60 lab=ph4}
C {lab_pin.sym} 1600 -220 0 1 {name=l_xlogic_61 lab=pl4}
C {lab_pin.sym} 1600 -200 0 1 {name=l_xlogic_62 lab=ph3}
C {lab_pin.sym} 1600 -180 0 1 {name=l_xlogic_63 lab=pl3}
C {lab_pin.sym} 1600 -160 0 1 {name=l_xlogic_64 lab=ph2}
C {lab_pin.sym} 1600 -140 0 1 {name=l_xlogic_65 lab=pl2}
C {lab_pin.sym} 1600 -120 0 1 {name=l_xlogic_66 lab=ph1}
C {lab_pin.sym} 1600 -100 0 1 {name=l_xlogic_67 lab=pl1}
C {lab_pin.sym} 1600 -80 0 1 {name=l_xlogic_68 lab=p0}
C {lab_pin.sym} 1600 -60 0 1 {name=l_xlogic_69 lab=nh6}
C {lab_pin.sym} 1600 -40 0 1 {name=l_xlogic_70 lab=nl6}
C {lab_pin.sym} 1600 -20 0 1 {name=l_xlogic_71 lab=nh5}
C {lab_pin.sym} 1600 0 0 1 {name=l_xlogic_72 lab=nl5}
C {lab_pin.sym} 1600 20 0 1 {name=l_xlogic_73 lab=nh4}
C {lab_pin.sym} 1600 40 0 1 {name=l_xlogic_74 lab=nl4}
C {lab_pin.sym} 1600 60 0 1 {name=l_xlogic_75 lab=nh3}
C {lab_pin.sym} 1600 80 0 1 {name=l_xlogic_76 lab=nl3}
C {lab_pin.sym} 1600 100 0 1 {name=l_xlogic_77 lab=nh2}
C {lab_pin.sym} 1600 120 0 1 {name=l_xlogic_78 lab=nl2}
C {lab_pin.sym} 1600 140 0 1 {name=l_xlogic_79 lab=nh1}
C {lab_pin.sym} 1600 160 0 1 {name=l_xlogic_80 lab=nl1}
C {lab_pin.sym} 1600 180 0 1 {name=l_xlogic_81 lab=n0}
C {lab_pin.sym} 1600 200 0 1 {name=l_xlogic_82 lab=d7}
C {lab_pin.sym} 1600 220 0 1 {name=l_xlogic_83 lab=d6}
C {lab_pin.sym} 1600 240 0 1 {name=l_xlogic_84 lab=d5}
C {lab_pin.sym} 1600 260 0 1 {name=l_xlogic_85 lab=d4}
C {lab_pin.sym} 1600 280 0 1 {name=l_xlogic_86 lab=d3}
C {lab_pin.sym} 1600 300 0 1 {name=l_xlogic_87 lab=d2}
C {lab_pin.sym} 1600 320 0 1 {name=l_xlogic_88 lab=d1}
C {lab_pin.sym} 1600 340 0 1 {name=l_xlogic_89 lab=d0}
C {lab_pin.sym} 1600 360 0 1 {name=l_xlogic_90 lab=done}
C {lab_pin.sym} 1500 -400 0 0 {name=l_xlogic_91 lab=vdd}
C {lab_pin.sym} 1500 400 0 0 {name=l_xlogic_92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPclkbuf_1
l=0.13u
w=0.61u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1030 40 1030 {lab=clkbuf_1}
C {lab_pin.sym} 40 1030 0 1 {name=l_MPclkbuf_1_93 lab=clkbuf_1}
N -20 1000 -40 1000 {lab=clk}
C {lab_pin.sym} -40 1000 0 0 {name=l_MPclkbuf_1_94 lab=clk}
N 20 970 40 970 {lab=vdd}
C {lab_pin.sym} 40 970 0 1 {name=l_MPclkbuf_1_95 lab=vdd}
N 20 1000 40 1000 {lab=vdd}
C {lab_pin.sym} 40 1000 0 1 {name=l_MPclkbuf_1_96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MNclkbuf_1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 970 240 970 {lab=clkbuf_1}
C {lab_pin.sym} 240 970 0 1 {name=l_MNclkbuf_1_97 lab=clkbuf_1}
N 180 1000 160 1000 {lab=clk}
C {lab_pin.sym} 160 1000 0 0 {name=l_MNclkbuf_1_98 lab=clk}
N 220 1030 240 1030 {lab=vss}
C {lab_pin.sym} 240 1030 0 1 {name=l_MNclkbuf_1_99 lab=vss}
N 220 1000 240 1000 {lab=vss}
C {lab_pin.sym} 240 1000 0 1 {name=l_MNclkbuf_1_100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MPclkbuf_2
l=0.13u
w=1.875u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 1030 440 1030 {lab=clkin}
C {lab_pin.sym} 440 1030 0 1 {name=l_MPclkbuf_2_101 lab=clkin}
N 380 1000 360 1000 {lab=clkbuf_1}
C {lab_pin.sym} 360 1000 0 0 {name=l_MPclkbuf_2_102 lab=clkbuf_1}
N 420 970 440 970 {lab=vdd}
C {lab_pin.sym} 440 970 0 1 {name=l_MPclkbuf_2_103 lab=vdd}
N 420 1000 440 1000 {lab=vdd}
C {lab_pin.sym} 440 1000 0 1 {name=l_MPclkbuf_2_104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNclkbuf_2
l=0.13u
w=0.925u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 970 640 970 {lab=clkin}
C {lab_pin.sym} 640 970 0 1 {name=l_MNclkbuf_2_105 lab=clkin}
N 580 1000 560 1000 {lab=clkbuf_1}
C {lab_pin.sym} 560 1000 0 0 {name=l_MNclkbuf_2_106 lab=clkbuf_1}
N 620 1030 640 1030 {lab=vss}
C {lab_pin.sym} 640 1030 0 1 {name=l_MNclkbuf_2_107 lab=vss}
N 620 1000 640 1000 {lab=vss}
C {lab_pin.sym} 640 1000 0 1 {name=l_MNclkbuf_2_108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MDECAP
l=1u
w=10u
ng=5
m=4627
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 970 1040 970 {lab=vss}
C {lab_pin.sym} 1040 970 0 1 {name=l_MDECAP_109 lab=vss}
N 980 1000 960 1000 {lab=vdd}
C {lab_pin.sym} 960 1000 0 0 {name=l_MDECAP_110 lab=vdd}
N 1020 1030 1040 1030 {lab=vss}
C {lab_pin.sym} 1040 1030 0 1 {name=l_MDECAP_111 lab=vss}
N 1020 1000 1040 1000 {lab=vss}
C {lab_pin.sym} 1040 1000 0 1 {name=l_MDECAP_112 lab=vss}
C {ipin.sym} -300 0 0 0 {name=p_vinp lab=vinp}
C {ipin.sym} -300 30 0 0 {name=p_vinn lab=vinn}
C {ipin.sym} -300 60 0 0 {name=p_clk lab=clk}
C {ipin.sym} -300 90 0 0 {name=p_trim2 lab=trim2}
C {ipin.sym} -300 120 0 0 {name=p_trim1 lab=trim1}
C {ipin.sym} -300 150 0 0 {name=p_trim0 lab=trim0}
C {opin.sym} -300 180 0 0 {name=p_d7 lab=d7}
C {opin.sym} -300 210 0 0 {name=p_d6 lab=d6}
C {opin.sym} -300 240 0 0 {name=p_d5 lab=d5}
C {opin.sym} -300 270 0 0 {name=p_d4 lab=d4}
C {opin.sym} -300 300 0 0 {name=p_d3 lab=d3}
C {opin.sym} -300 330 0 0 {name=p_d2 lab=d2}
C {opin.sym} -300 360 0 0 {name=p_d1 lab=d1}
C {opin.sym} -300 390 0 0 {name=p_d0 lab=d0}
C {opin.sym} -300 420 0 0 {name=p_done lab=done}
C {iopin.sym} -300 450 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 480 0 0 {name=p_vss lab=vss}
