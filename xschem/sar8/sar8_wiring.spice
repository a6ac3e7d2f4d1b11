* written by aursar schematics (lib/aursar/schematic/top.tcl): the wiring estimate logic_wiring on every net between gates of sar8_logic inside sar8, for an instance named xadc
Cwire1 xadc.xlogic.arm0 0 {logic_wiring}
Cwire2 xadc.xlogic.arm1 0 {logic_wiring}
Cwire3 xadc.xlogic.arm2 0 {logic_wiring}
Cwire4 xadc.xlogic.arm3 0 {logic_wiring}
Cwire5 xadc.xlogic.arm4 0 {logic_wiring}
Cwire6 xadc.xlogic.arm5 0 {logic_wiring}
Cwire7 xadc.xlogic.arm6 0 {logic_wiring}
Cwire8 xadc.xlogic.armb0 0 {logic_wiring}
Cwire9 xadc.xlogic.armb1 0 {logic_wiring}
Cwire10 xadc.xlogic.armb2 0 {logic_wiring}
Cwire11 xadc.xlogic.armb3 0 {logic_wiring}
Cwire12 xadc.xlogic.armb4 0 {logic_wiring}
Cwire13 xadc.xlogic.armb5 0 {logic_wiring}
Cwire14 xadc.xlogic.armb6 0 {logic_wiring}
Cwire15 xadc.xlogic.bd0_1 0 {logic_wiring}
Cwire16 xadc.xlogic.bd0_2 0 {logic_wiring}
Cwire17 xadc.xlogic.bd1_1 0 {logic_wiring}
Cwire18 xadc.xlogic.bd1_2 0 {logic_wiring}
Cwire19 xadc.xlogic.bd2_1 0 {logic_wiring}
Cwire20 xadc.xlogic.bd2_2 0 {logic_wiring}
Cwire21 xadc.xlogic.bd3_1 0 {logic_wiring}
Cwire22 xadc.xlogic.bd3_2 0 {logic_wiring}
Cwire23 xadc.xlogic.bd4_1 0 {logic_wiring}
Cwire24 xadc.xlogic.bd4_2 0 {logic_wiring}
Cwire25 xadc.xlogic.bd5_1 0 {logic_wiring}
Cwire26 xadc.xlogic.bd5_2 0 {logic_wiring}
Cwire27 xadc.xlogic.bd6_1 0 {logic_wiring}
Cwire28 xadc.xlogic.bd6_2 0 {logic_wiring}
Cwire29 xadc.xlogic.bd7_1 0 {logic_wiring}
Cwire30 xadc.xlogic.bd7_2 0 {logic_wiring}
Cwire31 xadc.xlogic.bnl1_1 0 {logic_wiring}
Cwire32 xadc.xlogic.bnl2_1 0 {logic_wiring}
Cwire33 xadc.xlogic.bnl3_1 0 {logic_wiring}
Cwire34 xadc.xlogic.bnl4_1 0 {logic_wiring}
Cwire35 xadc.xlogic.bnl5_1 0 {logic_wiring}
Cwire36 xadc.xlogic.bnl6_1 0 {logic_wiring}
Cwire37 xadc.xlogic.bpl1_1 0 {logic_wiring}
Cwire38 xadc.xlogic.bpl2_1 0 {logic_wiring}
Cwire39 xadc.xlogic.bpl3_1 0 {logic_wiring}
Cwire40 xadc.xlogic.bpl4_1 0 {logic_wiring}
Cwire41 xadc.xlogic.bpl5_1 0 {logic_wiring}
Cwire42 xadc.xlogic.bpl6_1 0 {logic_wiring}
Cwire43 xadc.xlogic.ckn 0 {logic_wiring}
Cwire44 xadc.xlogic.ckp 0 {logic_wiring}
Cwire45 xadc.xlogic.clear 0 {logic_wiring}
Cwire46 xadc.xlogic.clear_1 0 {logic_wiring}
Cwire47 xadc.xlogic.clear_2 0 {logic_wiring}
Cwire48 xadc.xlogic.clearn 0 {logic_wiring}
Cwire49 xadc.xlogic.clkcb 0 {logic_wiring}
Cwire50 xadc.xlogic.clkcd 0 {logic_wiring}
Cwire51 xadc.xlogic.clkcn 0 {logic_wiring}
Cwire52 xadc.xlogic.clkct 0 {logic_wiring}
Cwire53 xadc.xlogic.clkr 0 {logic_wiring}
Cwire54 xadc.xlogic.clksdelay_1 0 {logic_wiring}
Cwire55 xadc.xlogic.clksdelay_2 0 {logic_wiring}
Cwire56 xadc.xlogic.clksdelay_3 0 {logic_wiring}
Cwire57 xadc.xlogic.clksn 0 {logic_wiring}
Cwire58 xadc.xlogic.clkt 0 {logic_wiring}
Cwire59 xadc.xlogic.dec1 0 {logic_wiring}
Cwire60 xadc.xlogic.dec2 0 {logic_wiring}
Cwire61 xadc.xlogic.dec3 0 {logic_wiring}
Cwire62 xadc.xlogic.dec4 0 {logic_wiring}
Cwire63 xadc.xlogic.dec5 0 {logic_wiring}
Cwire64 xadc.xlogic.dec6 0 {logic_wiring}
Cwire65 xadc.xlogic.dec7 0 {logic_wiring}
Cwire66 xadc.xlogic.gidle 0 {logic_wiring}
Cwire67 xadc.xlogic.grantn 0 {logic_wiring}
Cwire68 xadc.xlogic.grantp 0 {logic_wiring}
Cwire69 xadc.xlogic.idle 0 {logic_wiring}
Cwire70 xadc.xlogic.late 0 {logic_wiring}
Cwire71 xadc.xlogic.lown1 0 {logic_wiring}
Cwire72 xadc.xlogic.mxn 0 {logic_wiring}
Cwire73 xadc.xlogic.mxp 0 {logic_wiring}
Cwire74 xadc.xlogic.open3 0 {logic_wiring}
Cwire75 xadc.xlogic.q0 0 {logic_wiring}
Cwire76 xadc.xlogic.q1 0 {logic_wiring}
Cwire77 xadc.xlogic.q2 0 {logic_wiring}
Cwire78 xadc.xlogic.q3 0 {logic_wiring}
Cwire79 xadc.xlogic.q4 0 {logic_wiring}
Cwire80 xadc.xlogic.q5 0 {logic_wiring}
Cwire81 xadc.xlogic.q6 0 {logic_wiring}
Cwire82 xadc.xlogic.q7 0 {logic_wiring}
Cwire83 xadc.xlogic.qn0 0 {logic_wiring}
Cwire84 xadc.xlogic.qn1 0 {logic_wiring}
Cwire85 xadc.xlogic.qn2 0 {logic_wiring}
Cwire86 xadc.xlogic.qn3 0 {logic_wiring}
Cwire87 xadc.xlogic.qn4 0 {logic_wiring}
Cwire88 xadc.xlogic.qn5 0 {logic_wiring}
Cwire89 xadc.xlogic.qn6 0 {logic_wiring}
Cwire90 xadc.xlogic.qn7 0 {logic_wiring}
Cwire91 xadc.xlogic.qnb0 0 {logic_wiring}
Cwire92 xadc.xlogic.qnb1 0 {logic_wiring}
Cwire93 xadc.xlogic.qnb2 0 {logic_wiring}
Cwire94 xadc.xlogic.qnb3 0 {logic_wiring}
Cwire95 xadc.xlogic.qnb4 0 {logic_wiring}
Cwire96 xadc.xlogic.qnb5 0 {logic_wiring}
Cwire97 xadc.xlogic.qnb6 0 {logic_wiring}
Cwire98 xadc.xlogic.qnb7 0 {logic_wiring}
Cwire99 xadc.xlogic.qp0 0 {logic_wiring}
Cwire100 xadc.xlogic.qp1 0 {logic_wiring}
Cwire101 xadc.xlogic.qp2 0 {logic_wiring}
Cwire102 xadc.xlogic.qp3 0 {logic_wiring}
Cwire103 xadc.xlogic.qp4 0 {logic_wiring}
Cwire104 xadc.xlogic.qp5 0 {logic_wiring}
Cwire105 xadc.xlogic.qp6 0 {logic_wiring}
Cwire106 xadc.xlogic.qp7 0 {logic_wiring}
Cwire107 xadc.xlogic.qpb0 0 {logic_wiring}
Cwire108 xadc.xlogic.qpb1 0 {logic_wiring}
Cwire109 xadc.xlogic.qpb2 0 {logic_wiring}
Cwire110 xadc.xlogic.qpb3 0 {logic_wiring}
Cwire111 xadc.xlogic.qpb4 0 {logic_wiring}
Cwire112 xadc.xlogic.qpb5 0 {logic_wiring}
Cwire113 xadc.xlogic.qpb6 0 {logic_wiring}
Cwire114 xadc.xlogic.qpb7 0 {logic_wiring}
Cwire115 xadc.xlogic.ready 0 {logic_wiring}
Cwire116 xadc.xlogic.reg0_m1 0 {logic_wiring}
Cwire117 xadc.xlogic.reg0_m2 0 {logic_wiring}
Cwire118 xadc.xlogic.reg0_s1 0 {logic_wiring}
Cwire119 xadc.xlogic.reg1_m1 0 {logic_wiring}
Cwire120 xadc.xlogic.reg1_m2 0 {logic_wiring}
Cwire121 xadc.xlogic.reg1_s1 0 {logic_wiring}
Cwire122 xadc.xlogic.reg2_m1 0 {logic_wiring}
Cwire123 xadc.xlogic.reg2_m2 0 {logic_wiring}
Cwire124 xadc.xlogic.reg2_s1 0 {logic_wiring}
Cwire125 xadc.xlogic.reg3_m1 0 {logic_wiring}
Cwire126 xadc.xlogic.reg3_m2 0 {logic_wiring}
Cwire127 xadc.xlogic.reg3_s1 0 {logic_wiring}
Cwire128 xadc.xlogic.reg4_m1 0 {logic_wiring}
Cwire129 xadc.xlogic.reg4_m2 0 {logic_wiring}
Cwire130 xadc.xlogic.reg4_s1 0 {logic_wiring}
Cwire131 xadc.xlogic.reg5_m1 0 {logic_wiring}
Cwire132 xadc.xlogic.reg5_m2 0 {logic_wiring}
Cwire133 xadc.xlogic.reg5_s1 0 {logic_wiring}
Cwire134 xadc.xlogic.reg6_m1 0 {logic_wiring}
Cwire135 xadc.xlogic.reg6_m2 0 {logic_wiring}
Cwire136 xadc.xlogic.reg6_s1 0 {logic_wiring}
Cwire137 xadc.xlogic.reg7_m1 0 {logic_wiring}
Cwire138 xadc.xlogic.reg7_m2 0 {logic_wiring}
Cwire139 xadc.xlogic.reg7_s1 0 {logic_wiring}
Cwire140 xadc.xlogic.run 0 {logic_wiring}
Cwire141 xadc.xlogic.runb 0 {logic_wiring}
Cwire142 xadc.xlogic.start 0 {logic_wiring}
Cwire143 xadc.xlogic.timeout_1 0 {logic_wiring}
Cwire144 xadc.xlogic.timeout_2 0 {logic_wiring}
Cwire145 xadc.xlogic.timeout_3 0 {logic_wiring}
Cwire146 xadc.xlogic.timeout_4 0 {logic_wiring}
Cwire147 xadc.xlogic.timeoutn_1 0 {logic_wiring}
Cwire148 xadc.xlogic.timeoutn_2 0 {logic_wiring}
Cwire149 xadc.xlogic.timeoutn_3 0 {logic_wiring}
Cwire150 xadc.xlogic.timeoutn_4 0 {logic_wiring}
Cwire151 xadc.xlogic.timeoutn_5 0 {logic_wiring}
Cwire152 xadc.xlogic.transfer_1 0 {logic_wiring}
Cwire153 xadc.xlogic.transfer_2 0 {logic_wiring}
Cwire154 xadc.xlogic.transfer_3 0 {logic_wiring}
