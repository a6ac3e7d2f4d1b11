* written by aursar schematics (lib/aursar/schematic/): the wiring estimate logic_wiring on every net between gates of sar8_logic, for an instance named xlogic
Cwire1 xlogic.arm0 0 {logic_wiring}
Cwire2 xlogic.arm1 0 {logic_wiring}
Cwire3 xlogic.arm2 0 {logic_wiring}
Cwire4 xlogic.arm3 0 {logic_wiring}
Cwire5 xlogic.arm4 0 {logic_wiring}
Cwire6 xlogic.arm5 0 {logic_wiring}
Cwire7 xlogic.arm6 0 {logic_wiring}
Cwire8 xlogic.armb0 0 {logic_wiring}
Cwire9 xlogic.armb1 0 {logic_wiring}
Cwire10 xlogic.armb2 0 {logic_wiring}
Cwire11 xlogic.armb3 0 {logic_wiring}
Cwire12 xlogic.armb4 0 {logic_wiring}
Cwire13 xlogic.armb5 0 {logic_wiring}
Cwire14 xlogic.armb6 0 {logic_wiring}
Cwire15 xlogic.bd0_1 0 {logic_wiring}
Cwire16 xlogic.bd0_2 0 {logic_wiring}
Cwire17 xlogic.bd1_1 0 {logic_wiring}
Cwire18 xlogic.bd1_2 0 {logic_wiring}
Cwire19 xlogic.bd2_1 0 {logic_wiring}
Cwire20 xlogic.bd2_2 0 {logic_wiring}
Cwire21 xlogic.bd3_1 0 {logic_wiring}
Cwire22 xlogic.bd3_2 0 {logic_wiring}
Cwire23 xlogic.bd4_1 0 {logic_wiring}
Cwire24 xlogic.bd4_2 0 {logic_wiring}
Cwire25 xlogic.bd5_1 0 {logic_wiring}
Cwire26 xlogic.bd5_2 0 {logic_wiring}
Cwire27 xlogic.bd6_1 0 {logic_wiring}
Cwire28 xlogic.bd6_2 0 {logic_wiring}
Cwire29 xlogic.bd7_1 0 {logic_wiring}
Cwire30 xlogic.bd7_2 0 {logic_wiring}
Cwire31 xlogic.bnl1_1 0 {logic_wiring}
Cwire32 xlogic.bnl2_1 0 {logic_wiring}
Cwire33 xlogic.bnl3_1 0 {logic_wiring}
Cwire34 xlogic.bnl4_1 0 {logic_wiring}
Cwire35 xlogic.bnl5_1 0 {logic_wiring}
Cwire36 xlogic.bnl6_1 0 {logic_wiring}
Cwire37 xlogic.bpl1_1 0 {logic_wiring}
Cwire38 xlogic.bpl2_1 0 {logic_wiring}
Cwire39 xlogic.bpl3_1 0 {logic_wiring}
Cwire40 xlogic.bpl4_1 0 {logic_wiring}
Cwire41 xlogic.bpl5_1 0 {logic_wiring}
Cwire42 xlogic.bpl6_1 0 {logic_wiring}
Cwire43 xlogic.ckn 0 {logic_wiring}
Cwire44 xlogic.ckp 0 {logic_wiring}
Cwire45 xlogic.clear 0 {logic_wiring}
Cwire46 xlogic.clear_1 0 {logic_wiring}
Cwire47 xlogic.clear_2 0 {logic_wiring}
Cwire48 xlogic.clearn 0 {logic_wiring}
Cwire49 xlogic.clkcb 0 {logic_wiring}
Cwire50 xlogic.clkcd 0 {logic_wiring}
Cwire51 xlogic.clkcn 0 {logic_wiring}
Cwire52 xlogic.clkct 0 {logic_wiring}
Cwire53 xlogic.clkr 0 {logic_wiring}
Cwire54 xlogic.clksdelay_1 0 {logic_wiring}
Cwire55 xlogic.clksdelay_2 0 {logic_wiring}
Cwire56 xlogic.clksdelay_3 0 {logic_wiring}
Cwire57 xlogic.clksn 0 {logic_wiring}
Cwire58 xlogic.clkt 0 {logic_wiring}
Cwire59 xlogic.dec1 0 {logic_wiring}
Cwire60 xlogic.dec2 0 {logic_wiring}
Cwire61 xlogic.dec3 0 {logic_wiring}
Cwire62 xlogic.dec4 0 {logic_wiring}
Cwire63 xlogic.dec5 0 {logic_wiring}
Cwire64 xlogic.dec6 0 {logic_wiring}
Cwire65 xlogic.dec7 0 {logic_wiring}
Cwire66 xlogic.gidle 0 {logic_wiring}
Cwire67 xlogic.grantn 0 {logic_wiring}
Cwire68 xlogic.grantp 0 {logic_wiring}
Cwire69 xlogic.idle 0 {logic_wiring}
Cwire70 xlogic.late 0 {logic_wiring}
Cwire71 xlogic.lown1 0 {logic_wiring}
Cwire72 xlogic.mxn 0 {logic_wiring}
Cwire73 xlogic.mxp 0 {logic_wiring}
Cwire74 xlogic.open3 0 {logic_wiring}
Cwire75 xlogic.q0 0 {logic_wiring}
Cwire76 xlogic.q1 0 {logic_wiring}
Cwire77 xlogic.q2 0 {logic_wiring}
Cwire78 xlogic.q3 0 {logic_wiring}
Cwire79 xlogic.q4 0 {logic_wiring}
Cwire80 xlogic.q5 0 {logic_wiring}
Cwire81 xlogic.q6 0 {logic_wiring}
Cwire82 xlogic.q7 0 {logic_wiring}
Cwire83 xlogic.qn0 0 {logic_wiring}
Cwire84 xlogic.qn1 0 {logic_wiring}
Cwire85 xlogic.qn2 0 {logic_wiring}
Cwire86 xlogic.qn3 0 {logic_wiring}
Cwire87 xlogic.qn4 0 {logic_wiring}
Cwire88 xlogic.qn5 0 {logic_wiring}
Cwire89 xlogic.qn6 0 {logic_wiring}
Cwire90 xlogic.qn7 0 {logic_wiring}
Cwire91 xlogic.qnb0 0 {logic_wiring}
Cwire92 xlogic.qnb1 0 {logic_wiring}
Cwire93 xlogic.qnb2 0 {logic_wiring}
Cwire94 xlogic.qnb3 0 {logic_wiring}
Cwire95 xlogic.qnb4 0 {logic_wiring}
Cwire96 xlogic.qnb5 0 {logic_wiring}
Cwire97 xlogic.qnb6 0 {logic_wiring}
Cwire98 xlogic.qnb7 0 {logic_wiring}
Cwire99 xlogic.qp0 0 {logic_wiring}
Cwire100 xlogic.qp1 0 {logic_wiring}
Cwire101 xlogic.qp2 0 {logic_wiring}
Cwire102 xlogic.qp3 0 {logic_wiring}
Cwire103 xlogic.qp4 0 {logic_wiring}
Cwire104 xlogic.qp5 0 {logic_wiring}
Cwire105 xlogic.qp6 0 {logic_wiring}
Cwire106 xlogic.qp7 0 {logic_wiring}
Cwire107 xlogic.qpb0 0 {logic_wiring}
Cwire108 xlogic.qpb1 0 {logic_wiring}
Cwire109 xlogic.qpb2 0 {logic_wiring}
Cwire110 xlogic.qpb3 0 {logic_wiring}
Cwire111 xlogic.qpb4 0 {logic_wiring}
Cwire112 xlogic.qpb5 0 {logic_wiring}
Cwire113 xlogic.qpb6 0 {logic_wiring}
Cwire114 xlogic.qpb7 0 {logic_wiring}
Cwire115 xlogic.ready 0 {logic_wiring}
Cwire116 xlogic.reg0_m1 0 {logic_wiring}
Cwire117 xlogic.reg0_m2 0 {logic_wiring}
Cwire118 xlogic.reg0_s1 0 {logic_wiring}
Cwire119 xlogic.reg1_m1 0 {logic_wiring}
Cwire120 xlogic.reg1_m2 0 {logic_wiring}
Cwire121 xlogic.reg1_s1 0 {logic_wiring}
Cwire122 xlogic.reg2_m1 0 {logic_wiring}
Cwire123 xlogic.reg2_m2 0 {logic_wiring}
Cwire124 xlogic.reg2_s1 0 {logic_wiring}
Cwire125 xlogic.reg3_m1 0 {logic_wiring}
Cwire126 xlogic.reg3_m2 0 {logic_wiring}
Cwire127 xlogic.reg3_s1 0 {logic_wiring}
Cwire128 xlogic.reg4_m1 0 {logic_wiring}
Cwire129 xlogic.reg4_m2 0 {logic_wiring}
Cwire130 xlogic.reg4_s1 0 {logic_wiring}
Cwire131 xlogic.reg5_m1 0 {logic_wiring}
Cwire132 xlogic.reg5_m2 0 {logic_wiring}
Cwire133 xlogic.reg5_s1 0 {logic_wiring}
Cwire134 xlogic.reg6_m1 0 {logic_wiring}
Cwire135 xlogic.reg6_m2 0 {logic_wiring}
Cwire136 xlogic.reg6_s1 0 {logic_wiring}
Cwire137 xlogic.reg7_m1 0 {logic_wiring}
Cwire138 xlogic.reg7_m2 0 {logic_wiring}
Cwire139 xlogic.reg7_s1 0 {logic_wiring}
Cwire140 xlogic.run 0 {logic_wiring}
Cwire141 xlogic.runb 0 {logic_wiring}
Cwire142 xlogic.start 0 {logic_wiring}
Cwire143 xlogic.timeout_1 0 {logic_wiring}
Cwire144 xlogic.timeout_2 0 {logic_wiring}
Cwire145 xlogic.timeout_3 0 {logic_wiring}
Cwire146 xlogic.timeout_4 0 {logic_wiring}
Cwire147 xlogic.timeoutn_1 0 {logic_wiring}
Cwire148 xlogic.timeoutn_2 0 {logic_wiring}
Cwire149 xlogic.timeoutn_3 0 {logic_wiring}
Cwire150 xlogic.timeoutn_4 0 {logic_wiring}
Cwire151 xlogic.timeoutn_5 0 {logic_wiring}
Cwire152 xlogic.transfer_1 0 {logic_wiring}
Cwire153 xlogic.transfer_2 0 {logic_wiring}
Cwire154 xlogic.transfer_3 0 {logic_wiring}
