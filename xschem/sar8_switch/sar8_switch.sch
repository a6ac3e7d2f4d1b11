v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by lib/aursar/schematic/ from the sampling switch sizes; edit the generator, not this file} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCKP
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 30 40 30 {lab=clkb}
C {lab_pin.sym} 40 30 0 1 {name=l_MCKP_1 lab=clkb}
N -20 0 -40 0 {lab=clk}
C {lab_pin.sym} -40 0 0 0 {name=l_MCKP_2 lab=clk}
N 20 -30 40 -30 {lab=vdd}
C {lab_pin.sym} 40 -30 0 1 {name=l_MCKP_3 lab=vdd}
N 20 0 40 0 {lab=vdd}
C {lab_pin.sym} 40 0 0 1 {name=l_MCKP_4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MCKN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 -30 240 -30 {lab=clkb}
C {lab_pin.sym} 240 -30 0 1 {name=l_MCKN_5 lab=clkb}
N 180 0 160 0 {lab=clk}
C {lab_pin.sym} 160 0 0 0 {name=l_MCKN_6 lab=clk}
N 220 30 240 30 {lab=vss}
C {lab_pin.sym} 240 30 0 1 {name=l_MCKN_7 lab=vss}
N 220 0 240 0 {lab=vss}
C {lab_pin.sym} 240 0 0 1 {name=l_MCKN_8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MCDP
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 30 440 30 {lab=clkd}
C {lab_pin.sym} 440 30 0 1 {name=l_MCDP_9 lab=clkd}
N 380 0 360 0 {lab=clkb}
C {lab_pin.sym} 360 0 0 0 {name=l_MCDP_10 lab=clkb}
N 420 -30 440 -30 {lab=vdd}
C {lab_pin.sym} 440 -30 0 1 {name=l_MCDP_11 lab=vdd}
N 420 0 440 0 {lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l_MCDP_12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MCDN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 -30 640 -30 {lab=clkd}
C {lab_pin.sym} 640 -30 0 1 {name=l_MCDN_13 lab=clkd}
N 580 0 560 0 {lab=clkb}
C {lab_pin.sym} 560 0 0 0 {name=l_MCDN_14 lab=clkb}
N 620 30 640 30 {lab=vss}
C {lab_pin.sym} 640 30 0 1 {name=l_MCDN_15 lab=vss}
N 620 0 640 0 {lab=vss}
C {lab_pin.sym} 640 0 0 1 {name=l_MCDN_16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MDP1
l=1u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 30 840 30 {lab=delay1}
C {lab_pin.sym} 840 30 0 1 {name=l_MDP1_17 lab=delay1}
N 780 0 760 0 {lab=clkb}
C {lab_pin.sym} 760 0 0 0 {name=l_MDP1_18 lab=clkb}
N 820 -30 840 -30 {lab=vdd}
C {lab_pin.sym} 840 -30 0 1 {name=l_MDP1_19 lab=vdd}
N 820 0 840 0 {lab=vdd}
C {lab_pin.sym} 840 0 0 1 {name=l_MDP1_20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MDN1
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 -30 1040 -30 {lab=delay1}
C {lab_pin.sym} 1040 -30 0 1 {name=l_MDN1_21 lab=delay1}
N 980 0 960 0 {lab=clkb}
C {lab_pin.sym} 960 0 0 0 {name=l_MDN1_22 lab=clkb}
N 1020 30 1040 30 {lab=vss}
C {lab_pin.sym} 1040 30 0 1 {name=l_MDN1_23 lab=vss}
N 1020 0 1040 0 {lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l_MDN1_24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MDP2
l=1u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 190 40 190 {lab=delay2}
C {lab_pin.sym} 40 190 0 1 {name=l_MDP2_25 lab=delay2}
N -20 160 -40 160 {lab=delay1}
C {lab_pin.sym} -40 160 0 0 {name=l_MDP2_26 lab=delay1}
N 20 130 40 130 {lab=vdd}
C {lab_pin.sym} 40 130 0 1 {name=l_MDP2_27 lab=vdd}
N 20 160 40 160 {lab=vdd}
C {lab_pin.sym} 40 160 0 1 {name=l_MDP2_28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MDN2
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 130 240 130 {lab=delay2}
C {lab_pin.sym} 240 130 0 1 {name=l_MDN2_29 lab=delay2}
N 180 160 160 160 {lab=delay1}
C {lab_pin.sym} 160 160 0 0 {name=l_MDN2_30 lab=delay1}
N 220 190 240 190 {lab=vss}
C {lab_pin.sym} 240 190 0 1 {name=l_MDN2_31 lab=vss}
N 220 160 240 160 {lab=vss}
C {lab_pin.sym} 240 160 0 1 {name=l_MDN2_32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 160 0 0 {name=MDP3
l=1u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 190 440 190 {lab=delay3}
C {lab_pin.sym} 440 190 0 1 {name=l_MDP3_33 lab=delay3}
N 380 160 360 160 {lab=delay2}
C {lab_pin.sym} 360 160 0 0 {name=l_MDP3_34 lab=delay2}
N 420 130 440 130 {lab=vdd}
C {lab_pin.sym} 440 130 0 1 {name=l_MDP3_35 lab=vdd}
N 420 160 440 160 {lab=vdd}
C {lab_pin.sym} 440 160 0 1 {name=l_MDP3_36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MDN3
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 130 640 130 {lab=delay3}
C {lab_pin.sym} 640 130 0 1 {name=l_MDN3_37 lab=delay3}
N 580 160 560 160 {lab=delay2}
C {lab_pin.sym} 560 160 0 0 {name=l_MDN3_38 lab=delay2}
N 620 190 640 190 {lab=vss}
C {lab_pin.sym} 640 190 0 1 {name=l_MDN3_39 lab=vss}
N 620 160 640 160 {lab=vss}
C {lab_pin.sym} 640 160 0 1 {name=l_MDN3_40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=MDP4
l=1u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 190 840 190 {lab=delay4}
C {lab_pin.sym} 840 190 0 1 {name=l_MDP4_41 lab=delay4}
N 780 160 760 160 {lab=delay3}
C {lab_pin.sym} 760 160 0 0 {name=l_MDP4_42 lab=delay3}
N 820 130 840 130 {lab=vdd}
C {lab_pin.sym} 840 130 0 1 {name=l_MDP4_43 lab=vdd}
N 820 160 840 160 {lab=vdd}
C {lab_pin.sym} 840 160 0 1 {name=l_MDP4_44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=MDN4
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 130 1040 130 {lab=delay4}
C {lab_pin.sym} 1040 130 0 1 {name=l_MDN4_45 lab=delay4}
N 980 160 960 160 {lab=delay3}
C {lab_pin.sym} 960 160 0 0 {name=l_MDN4_46 lab=delay3}
N 1020 190 1040 190 {lab=vss}
C {lab_pin.sym} 1040 190 0 1 {name=l_MDN4_47 lab=vss}
N 1020 160 1040 160 {lab=vss}
C {lab_pin.sym} 1040 160 0 1 {name=l_MDN4_48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MDP5
l=1u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 350 40 350 {lab=delay5}
C {lab_pin.sym} 40 350 0 1 {name=l_MDP5_49 lab=delay5}
N -20 320 -40 320 {lab=delay4}
C {lab_pin.sym} -40 320 0 0 {name=l_MDP5_50 lab=delay4}
N 20 290 40 290 {lab=vdd}
C {lab_pin.sym} 40 290 0 1 {name=l_MDP5_51 lab=vdd}
N 20 320 40 320 {lab=vdd}
C {lab_pin.sym} 40 320 0 1 {name=l_MDP5_52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=MDN5
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 290 240 290 {lab=delay5}
C {lab_pin.sym} 240 290 0 1 {name=l_MDN5_53 lab=delay5}
N 180 320 160 320 {lab=delay4}
C {lab_pin.sym} 160 320 0 0 {name=l_MDN5_54 lab=delay4}
N 220 350 240 350 {lab=vss}
C {lab_pin.sym} 240 350 0 1 {name=l_MDN5_55 lab=vss}
N 220 320 240 320 {lab=vss}
C {lab_pin.sym} 240 320 0 1 {name=l_MDN5_56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 320 0 0 {name=MNAP1
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 350 440 350 {lab=boostb}
C {lab_pin.sym} 440 350 0 1 {name=l_MNAP1_57 lab=boostb}
N 380 320 360 320 {lab=clkd}
C {lab_pin.sym} 360 320 0 0 {name=l_MNAP1_58 lab=clkd}
N 420 290 440 290 {lab=vdd}
C {lab_pin.sym} 440 290 0 1 {name=l_MNAP1_59 lab=vdd}
N 420 320 440 320 {lab=vdd}
C {lab_pin.sym} 440 320 0 1 {name=l_MNAP1_60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 320 0 0 {name=MNAP2
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 350 640 350 {lab=boostb}
C {lab_pin.sym} 640 350 0 1 {name=l_MNAP2_61 lab=boostb}
N 580 320 560 320 {lab=delay5}
C {lab_pin.sym} 560 320 0 0 {name=l_MNAP2_62 lab=delay5}
N 620 290 640 290 {lab=vdd}
C {lab_pin.sym} 640 290 0 1 {name=l_MNAP2_63 lab=vdd}
N 620 320 640 320 {lab=vdd}
C {lab_pin.sym} 640 320 0 1 {name=l_MNAP2_64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MNAN1
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 290 840 290 {lab=boostb}
C {lab_pin.sym} 840 290 0 1 {name=l_MNAN1_65 lab=boostb}
N 780 320 760 320 {lab=delay5}
C {lab_pin.sym} 760 320 0 0 {name=l_MNAN1_66 lab=delay5}
N 820 350 840 350 {lab=nand}
C {lab_pin.sym} 840 350 0 1 {name=l_MNAN1_67 lab=nand}
N 820 320 840 320 {lab=vss}
C {lab_pin.sym} 840 320 0 1 {name=l_MNAN1_68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=MNAN2
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 290 1040 290 {lab=nand}
C {lab_pin.sym} 1040 290 0 1 {name=l_MNAN2_69 lab=nand}
N 980 320 960 320 {lab=clkd}
C {lab_pin.sym} 960 320 0 0 {name=l_MNAN2_70 lab=clkd}
N 1020 350 1040 350 {lab=vss}
C {lab_pin.sym} 1040 350 0 1 {name=l_MNAN2_71 lab=vss}
N 1020 320 1040 320 {lab=vss}
C {lab_pin.sym} 1040 320 0 1 {name=l_MNAN2_72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MBP
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 510 40 510 {lab=boost}
C {lab_pin.sym} 40 510 0 1 {name=l_MBP_73 lab=boost}
N -20 480 -40 480 {lab=boostb}
C {lab_pin.sym} -40 480 0 0 {name=l_MBP_74 lab=boostb}
N 20 450 40 450 {lab=vdd}
C {lab_pin.sym} 40 450 0 1 {name=l_MBP_75 lab=vdd}
N 20 480 40 480 {lab=vdd}
C {lab_pin.sym} 40 480 0 1 {name=l_MBP_76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=MBN
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 450 240 450 {lab=boost}
C {lab_pin.sym} 240 450 0 1 {name=l_MBN_77 lab=boost}
N 180 480 160 480 {lab=boostb}
C {lab_pin.sym} 160 480 0 0 {name=l_MBN_78 lab=boostb}
N 220 510 240 510 {lab=vss}
C {lab_pin.sym} 240 510 0 1 {name=l_MBN_79 lab=vss}
N 220 480 240 480 {lab=vss}
C {lab_pin.sym} 240 480 0 1 {name=l_MBN_80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MCGN1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 450 440 450 {lab=cmosn}
C {lab_pin.sym} 440 450 0 1 {name=l_MCGN1_81 lab=cmosn}
N 380 480 360 480 {lab=clkb}
C {lab_pin.sym} 360 480 0 0 {name=l_MCGN1_82 lab=clkb}
N 420 510 440 510 {lab=vss}
C {lab_pin.sym} 440 510 0 1 {name=l_MCGN1_83 lab=vss}
N 420 480 440 480 {lab=vss}
C {lab_pin.sym} 440 480 0 1 {name=l_MCGN1_84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=MCGN2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 450 640 450 {lab=cmosn}
C {lab_pin.sym} 640 450 0 1 {name=l_MCGN2_85 lab=cmosn}
N 580 480 560 480 {lab=boost}
C {lab_pin.sym} 560 480 0 0 {name=l_MCGN2_86 lab=boost}
N 620 510 640 510 {lab=vss}
C {lab_pin.sym} 640 510 0 1 {name=l_MCGN2_87 lab=vss}
N 620 480 640 480 {lab=vss}
C {lab_pin.sym} 640 480 0 1 {name=l_MCGN2_88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 480 0 0 {name=MCGP1
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 510 840 510 {lab=cmosm}
C {lab_pin.sym} 840 510 0 1 {name=l_MCGP1_89 lab=cmosm}
N 780 480 760 480 {lab=clkb}
C {lab_pin.sym} 760 480 0 0 {name=l_MCGP1_90 lab=clkb}
N 820 450 840 450 {lab=vdd}
C {lab_pin.sym} 840 450 0 1 {name=l_MCGP1_91 lab=vdd}
N 820 480 840 480 {lab=vdd}
C {lab_pin.sym} 840 480 0 1 {name=l_MCGP1_92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 480 0 0 {name=MCGP2
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1020 510 1040 510 {lab=cmosn}
C {lab_pin.sym} 1040 510 0 1 {name=l_MCGP2_93 lab=cmosn}
N 980 480 960 480 {lab=boost}
C {lab_pin.sym} 960 480 0 0 {name=l_MCGP2_94 lab=boost}
N 1020 450 1040 450 {lab=cmosm}
C {lab_pin.sym} 1040 450 0 1 {name=l_MCGP2_95 lab=cmosm}
N 1020 480 1040 480 {lab=vdd}
C {lab_pin.sym} 1040 480 0 1 {name=l_MCGP2_96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MCIP
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 670 40 670 {lab=cmosp}
C {lab_pin.sym} 40 670 0 1 {name=l_MCIP_97 lab=cmosp}
N -20 640 -40 640 {lab=cmosn}
C {lab_pin.sym} -40 640 0 0 {name=l_MCIP_98 lab=cmosn}
N 20 610 40 610 {lab=vdd}
C {lab_pin.sym} 40 610 0 1 {name=l_MCIP_99 lab=vdd}
N 20 640 40 640 {lab=vdd}
C {lab_pin.sym} 40 640 0 1 {name=l_MCIP_100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=MCIN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 610 240 610 {lab=cmosp}
C {lab_pin.sym} 240 610 0 1 {name=l_MCIN_101 lab=cmosp}
N 180 640 160 640 {lab=cmosn}
C {lab_pin.sym} 160 640 0 0 {name=l_MCIN_102 lab=cmosn}
N 220 670 240 670 {lab=vss}
C {lab_pin.sym} 240 670 0 1 {name=l_MCIN_103 lab=vss}
N 220 640 240 640 {lab=vss}
C {lab_pin.sym} 240 640 0 1 {name=l_MCIN_104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=MSW
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 610 440 610 {lab=vout}
C {lab_pin.sym} 440 610 0 1 {name=l_MSW_105 lab=vout}
N 380 640 360 640 {lab=gate}
C {lab_pin.sym} 360 640 0 0 {name=l_MSW_106 lab=gate}
N 420 670 440 670 {lab=vin}
C {lab_pin.sym} 440 670 0 1 {name=l_MSW_107 lab=vin}
N 420 640 440 640 {lab=vss}
C {lab_pin.sym} 440 640 0 1 {name=l_MSW_108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=MCN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 610 640 610 {lab=vout}
C {lab_pin.sym} 640 610 0 1 {name=l_MCN_109 lab=vout}
N 580 640 560 640 {lab=cmosn}
C {lab_pin.sym} 560 640 0 0 {name=l_MCN_110 lab=cmosn}
N 620 670 640 670 {lab=vin}
C {lab_pin.sym} 640 670 0 1 {name=l_MCN_111 lab=vin}
N 620 640 640 640 {lab=vss}
C {lab_pin.sym} 640 640 0 1 {name=l_MCN_112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 640 0 0 {name=MCP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 670 840 670 {lab=vout}
C {lab_pin.sym} 840 670 0 1 {name=l_MCP_113 lab=vout}
N 780 640 760 640 {lab=cmosp}
C {lab_pin.sym} 760 640 0 0 {name=l_MCP_114 lab=cmosp}
N 820 610 840 610 {lab=vin}
C {lab_pin.sym} 840 610 0 1 {name=l_MCP_115 lab=vin}
N 820 640 840 640 {lab=vdd}
C {lab_pin.sym} 840 640 0 1 {name=l_MCP_116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 640 0 0 {name=MCHG
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1020 670 1040 670 {lab=vdd}
C {lab_pin.sym} 1040 670 0 1 {name=l_MCHG_117 lab=vdd}
N 980 640 960 640 {lab=gate}
C {lab_pin.sym} 960 640 0 0 {name=l_MCHG_118 lab=gate}
N 1020 610 1040 610 {lab=ctop}
C {lab_pin.sym} 1040 610 0 1 {name=l_MCHG_119 lab=ctop}
N 1020 640 1040 640 {lab=ctop}
C {lab_pin.sym} 1040 640 0 1 {name=l_MCHG_120 lab=ctop}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPASS
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 830 40 830 {lab=gate}
C {lab_pin.sym} 40 830 0 1 {name=l_MPASS_121 lab=gate}
N -20 800 -40 800 {lab=pgate}
C {lab_pin.sym} -40 800 0 0 {name=l_MPASS_122 lab=pgate}
N 20 770 40 770 {lab=ctop}
C {lab_pin.sym} 40 770 0 1 {name=l_MPASS_123 lab=ctop}
N 20 800 40 800 {lab=ctop}
C {lab_pin.sym} 40 800 0 1 {name=l_MPASS_124 lab=ctop}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MPULL
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 830 240 830 {lab=pgate}
C {lab_pin.sym} 240 830 0 1 {name=l_MPULL_125 lab=pgate}
N 180 800 160 800 {lab=gate}
C {lab_pin.sym} 160 800 0 0 {name=l_MPULL_126 lab=gate}
N 220 770 240 770 {lab=ctop}
C {lab_pin.sym} 240 770 0 1 {name=l_MPULL_127 lab=ctop}
N 220 800 240 800 {lab=ctop}
C {lab_pin.sym} 240 800 0 1 {name=l_MPULL_128 lab=ctop}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MFOL
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 770 440 770 {lab=pgate}
C {lab_pin.sym} 440 770 0 1 {name=l_MFOL_129 lab=pgate}
N 380 800 360 800 {lab=gate}
C {lab_pin.sym} 360 800 0 0 {name=l_MFOL_130 lab=gate}
N 420 830 440 830 {lab=cbot}
C {lab_pin.sym} 440 830 0 1 {name=l_MFOL_131 lab=cbot}
N 420 800 440 800 {lab=vss}
C {lab_pin.sym} 440 800 0 1 {name=l_MFOL_132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MSTA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 770 640 770 {lab=pgate}
C {lab_pin.sym} 640 770 0 1 {name=l_MSTA_133 lab=pgate}
N 580 800 560 800 {lab=boost}
C {lab_pin.sym} 560 800 0 0 {name=l_MSTA_134 lab=boost}
N 620 830 640 830 {lab=cbot}
C {lab_pin.sym} 640 830 0 1 {name=l_MSTA_135 lab=cbot}
N 620 800 640 800 {lab=vss}
C {lab_pin.sym} 640 800 0 1 {name=l_MSTA_136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MIN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 770 840 770 {lab=cbot}
C {lab_pin.sym} 840 770 0 1 {name=l_MIN_137 lab=cbot}
N 780 800 760 800 {lab=gate}
C {lab_pin.sym} 760 800 0 0 {name=l_MIN_138 lab=gate}
N 820 830 840 830 {lab=vin}
C {lab_pin.sym} 840 830 0 1 {name=l_MIN_139 lab=vin}
N 820 800 840 800 {lab=vss}
C {lab_pin.sym} 840 800 0 1 {name=l_MIN_140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MBOT
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 770 1040 770 {lab=cbot}
C {lab_pin.sym} 1040 770 0 1 {name=l_MBOT_141 lab=cbot}
N 980 800 960 800 {lab=boostb}
C {lab_pin.sym} 960 800 0 0 {name=l_MBOT_142 lab=boostb}
N 1020 830 1040 830 {lab=vss}
C {lab_pin.sym} 1040 830 0 1 {name=l_MBOT_143 lab=vss}
N 1020 800 1040 800 {lab=vss}
C {lab_pin.sym} 1040 800 0 1 {name=l_MBOT_144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MCAS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 930 40 930 {lab=gate}
C {lab_pin.sym} 40 930 0 1 {name=l_MCAS_145 lab=gate}
N -20 960 -40 960 {lab=vdd}
C {lab_pin.sym} -40 960 0 0 {name=l_MCAS_146 lab=vdd}
N 20 990 40 990 {lab=cascode}
C {lab_pin.sym} 40 990 0 1 {name=l_MCAS_147 lab=cascode}
N 20 960 40 960 {lab=vss}
C {lab_pin.sym} 40 960 0 1 {name=l_MCAS_148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 960 0 0 {name=MDIS
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 930 240 930 {lab=cascode}
C {lab_pin.sym} 240 930 0 1 {name=l_MDIS_149 lab=cascode}
N 180 960 160 960 {lab=boostb}
C {lab_pin.sym} 160 960 0 0 {name=l_MDIS_150 lab=boostb}
N 220 990 240 990 {lab=vss}
C {lab_pin.sym} 240 990 0 1 {name=l_MDIS_151 lab=vss}
N 220 960 240 960 {lab=vss}
C {lab_pin.sym} 240 960 0 1 {name=l_MDIS_152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 960 0 0 {name=MHLD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 990 440 990 {lab=cascode}
C {lab_pin.sym} 440 990 0 1 {name=l_MHLD_153 lab=cascode}
N 380 960 360 960 {lab=boostb}
C {lab_pin.sym} 360 960 0 0 {name=l_MHLD_154 lab=boostb}
N 420 930 440 930 {lab=vdd}
C {lab_pin.sym} 440 930 0 1 {name=l_MHLD_155 lab=vdd}
N 420 960 440 960 {lab=vdd}
C {lab_pin.sym} 440 960 0 1 {name=l_MHLD_156 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -150 0 0 0 {name=CBOOT
model=cap_cmim
w=11.495u
l=11.495u
m=1
spiceprefix=X
}
N -150 -30 -150 -50 {lab=ctop}
C {lab_pin.sym} -150 -50 3 0 {name=l_CBOOT_157 lab=ctop}
N -150 30 -150 50 {lab=cbot}
C {lab_pin.sym} -150 50 1 0 {name=l_CBOOT_158 lab=cbot}
C {ipin.sym} -300 0 0 0 {name=p_vin lab=vin}
C {ipin.sym} -300 30 0 0 {name=p_clk lab=clk}
C {iopin.sym} -300 60 0 0 {name=p_vout lab=vout}
C {iopin.sym} -300 90 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p_vss lab=vss}
