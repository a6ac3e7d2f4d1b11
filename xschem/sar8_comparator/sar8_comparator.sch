v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by lib/aursar/schematic/ from the comparator sizes; edit the generator, not this file} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTAIL
l=0.13u
w=22u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 40 -30 {lab=tail}
C {lab_pin.sym} 40 -30 0 1 {name=l_MTAIL_1 lab=tail}
N -20 0 -40 0 {lab=clk}
C {lab_pin.sym} -40 0 0 0 {name=l_MTAIL_2 lab=clk}
N 20 30 40 30 {lab=vss}
C {lab_pin.sym} 40 30 0 1 {name=l_MTAIL_3 lab=vss}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 1 {name=l_MTAIL_4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MINP
l=0.13u
w=22u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 -30 240 -30 {lab=xp}
C {lab_pin.sym} 240 -30 0 1 {name=l_MINP_5 lab=xp}
N 180 0 160 0 {lab=inp}
C {lab_pin.sym} 160 0 0 0 {name=l_MINP_6 lab=inp}
N 220 30 240 30 {lab=tail}
C {lab_pin.sym} 240 30 0 1 {name=l_MINP_7 lab=tail}
N 220 0 240 0 {lab=vss}
C {lab_pin.sym} 240 0 0 1 {name=l_MINP_8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MINN
l=0.13u
w=22u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 -30 440 -30 {lab=xn}
C {lab_pin.sym} 440 -30 0 1 {name=l_MINN_9 lab=xn}
N 380 0 360 0 {lab=inn}
C {lab_pin.sym} 360 0 0 0 {name=l_MINN_10 lab=inn}
N 420 30 440 30 {lab=tail}
C {lab_pin.sym} 440 30 0 1 {name=l_MINN_11 lab=tail}
N 420 0 440 0 {lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l_MINN_12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MDUM1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 -30 640 -30 {lab=tail}
C {lab_pin.sym} 640 -30 0 1 {name=l_MDUM1_13 lab=tail}
N 580 0 560 0 {lab=vss}
C {lab_pin.sym} 560 0 0 0 {name=l_MDUM1_14 lab=vss}
N 620 30 640 30 {lab=tail}
C {lab_pin.sym} 640 30 0 1 {name=l_MDUM1_15 lab=tail}
N 620 0 640 0 {lab=vss}
C {lab_pin.sym} 640 0 0 1 {name=l_MDUM1_16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MDUM2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 -30 840 -30 {lab=tail}
C {lab_pin.sym} 840 -30 0 1 {name=l_MDUM2_17 lab=tail}
N 780 0 760 0 {lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l_MDUM2_18 lab=vss}
N 820 30 840 30 {lab=tail}
C {lab_pin.sym} 840 30 0 1 {name=l_MDUM2_19 lab=tail}
N 820 0 840 0 {lab=vss}
C {lab_pin.sym} 840 0 0 1 {name=l_MDUM2_20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MLNP
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 -30 1040 -30 {lab=latp}
C {lab_pin.sym} 1040 -30 0 1 {name=l_MLNP_21 lab=latp}
N 980 0 960 0 {lab=latn}
C {lab_pin.sym} 960 0 0 0 {name=l_MLNP_22 lab=latn}
N 1020 30 1040 30 {lab=xp}
C {lab_pin.sym} 1040 30 0 1 {name=l_MLNP_23 lab=xp}
N 1020 0 1040 0 {lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l_MLNP_24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MLNN
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 130 40 130 {lab=latn}
C {lab_pin.sym} 40 130 0 1 {name=l_MLNN_25 lab=latn}
N -20 160 -40 160 {lab=latp}
C {lab_pin.sym} -40 160 0 0 {name=l_MLNN_26 lab=latp}
N 20 190 40 190 {lab=xn}
C {lab_pin.sym} 40 190 0 1 {name=l_MLNN_27 lab=xn}
N 20 160 40 160 {lab=vss}
C {lab_pin.sym} 40 160 0 1 {name=l_MLNN_28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=MLPP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 190 240 190 {lab=latp}
C {lab_pin.sym} 240 190 0 1 {name=l_MLPP_29 lab=latp}
N 180 160 160 160 {lab=latn}
C {lab_pin.sym} 160 160 0 0 {name=l_MLPP_30 lab=latn}
N 220 130 240 130 {lab=vdd}
C {lab_pin.sym} 240 130 0 1 {name=l_MLPP_31 lab=vdd}
N 220 160 240 160 {lab=vdd}
C {lab_pin.sym} 240 160 0 1 {name=l_MLPP_32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 160 0 0 {name=MLPN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 190 440 190 {lab=latn}
C {lab_pin.sym} 440 190 0 1 {name=l_MLPN_33 lab=latn}
N 380 160 360 160 {lab=latp}
C {lab_pin.sym} 360 160 0 0 {name=l_MLPN_34 lab=latp}
N 420 130 440 130 {lab=vdd}
C {lab_pin.sym} 440 130 0 1 {name=l_MLPN_35 lab=vdd}
N 420 160 440 160 {lab=vdd}
C {lab_pin.sym} 440 160 0 1 {name=l_MLPN_36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=MRLP
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 190 640 190 {lab=latp}
C {lab_pin.sym} 640 190 0 1 {name=l_MRLP_37 lab=latp}
N 580 160 560 160 {lab=clk}
C {lab_pin.sym} 560 160 0 0 {name=l_MRLP_38 lab=clk}
N 620 130 640 130 {lab=vdd}
C {lab_pin.sym} 640 130 0 1 {name=l_MRLP_39 lab=vdd}
N 620 160 640 160 {lab=vdd}
C {lab_pin.sym} 640 160 0 1 {name=l_MRLP_40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=MRLN
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 190 840 190 {lab=latn}
C {lab_pin.sym} 840 190 0 1 {name=l_MRLN_41 lab=latn}
N 780 160 760 160 {lab=clk}
C {lab_pin.sym} 760 160 0 0 {name=l_MRLN_42 lab=clk}
N 820 130 840 130 {lab=vdd}
C {lab_pin.sym} 840 130 0 1 {name=l_MRLN_43 lab=vdd}
N 820 160 840 160 {lab=vdd}
C {lab_pin.sym} 840 160 0 1 {name=l_MRLN_44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=MRXP
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1020 190 1040 190 {lab=xp}
C {lab_pin.sym} 1040 190 0 1 {name=l_MRXP_45 lab=xp}
N 980 160 960 160 {lab=clk}
C {lab_pin.sym} 960 160 0 0 {name=l_MRXP_46 lab=clk}
N 1020 130 1040 130 {lab=vdd}
C {lab_pin.sym} 1040 130 0 1 {name=l_MRXP_47 lab=vdd}
N 1020 160 1040 160 {lab=vdd}
C {lab_pin.sym} 1040 160 0 1 {name=l_MRXP_48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MRXN
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 350 40 350 {lab=xn}
C {lab_pin.sym} 40 350 0 1 {name=l_MRXN_49 lab=xn}
N -20 320 -40 320 {lab=clk}
C {lab_pin.sym} -40 320 0 0 {name=l_MRXN_50 lab=clk}
N 20 290 40 290 {lab=vdd}
C {lab_pin.sym} 40 290 0 1 {name=l_MRXN_51 lab=vdd}
N 20 320 40 320 {lab=vdd}
C {lab_pin.sym} 40 320 0 1 {name=l_MRXN_52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MOPP
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 350 240 350 {lab=outp}
C {lab_pin.sym} 240 350 0 1 {name=l_MOPP_53 lab=outp}
N 180 320 160 320 {lab=latp}
C {lab_pin.sym} 160 320 0 0 {name=l_MOPP_54 lab=latp}
N 220 290 240 290 {lab=vdd}
C {lab_pin.sym} 240 290 0 1 {name=l_MOPP_55 lab=vdd}
N 220 320 240 320 {lab=vdd}
C {lab_pin.sym} 240 320 0 1 {name=l_MOPP_56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MOPN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 290 440 290 {lab=outp}
C {lab_pin.sym} 440 290 0 1 {name=l_MOPN_57 lab=outp}
N 380 320 360 320 {lab=latp}
C {lab_pin.sym} 360 320 0 0 {name=l_MOPN_58 lab=latp}
N 420 350 440 350 {lab=vss}
C {lab_pin.sym} 440 350 0 1 {name=l_MOPN_59 lab=vss}
N 420 320 440 320 {lab=vss}
C {lab_pin.sym} 440 320 0 1 {name=l_MOPN_60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 320 0 0 {name=MONP
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 350 640 350 {lab=outn}
C {lab_pin.sym} 640 350 0 1 {name=l_MONP_61 lab=outn}
N 580 320 560 320 {lab=latn}
C {lab_pin.sym} 560 320 0 0 {name=l_MONP_62 lab=latn}
N 620 290 640 290 {lab=vdd}
C {lab_pin.sym} 640 290 0 1 {name=l_MONP_63 lab=vdd}
N 620 320 640 320 {lab=vdd}
C {lab_pin.sym} 640 320 0 1 {name=l_MONP_64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MONN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 290 840 290 {lab=outn}
C {lab_pin.sym} 840 290 0 1 {name=l_MONN_65 lab=outn}
N 780 320 760 320 {lab=latn}
C {lab_pin.sym} 760 320 0 0 {name=l_MONN_66 lab=latn}
N 820 350 840 350 {lab=vss}
C {lab_pin.sym} 840 350 0 1 {name=l_MONN_67 lab=vss}
N 820 320 840 320 {lab=vss}
C {lab_pin.sym} 840 320 0 1 {name=l_MONN_68 lab=vss}
C {ipin.sym} 0 500 0 0 {name=p_inp lab=inp}
C {ipin.sym} 0 530 0 0 {name=p_inn lab=inn}
C {ipin.sym} 0 560 0 0 {name=p_clk lab=clk}
C {opin.sym} 0 590 0 0 {name=p_outp lab=outp}
C {opin.sym} 0 620 0 0 {name=p_outn lab=outn}
C {iopin.sym} 0 650 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 0 680 0 0 {name=p_vss lab=vss}
