* written by aursar schematics (lib/aursar/schematic.tcl): the wiring estimate logic_wiring on every net between gates of sar8_logic, for an instance named xlogic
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
Cwire16 xlogic.bd1_1 0 {logic_wiring}
Cwire17 xlogic.bd2_1 0 {logic_wiring}
Cwire18 xlogic.bd3_1 0 {logic_wiring}
Cwire19 xlogic.bd4_1 0 {logic_wiring}
Cwire20 xlogic.bd5_1 0 {logic_wiring}
Cwire21 xlogic.bd6_1 0 {logic_wiring}
Cwire22 xlogic.bd7_1 0 {logic_wiring}
Cwire23 xlogic.bdone_1 0 {logic_wiring}
Cwire24 xlogic.bn0_1 0 {logic_wiring}
Cwire25 xlogic.bnh1_1 0 {logic_wiring}
Cwire26 xlogic.bnh2_1 0 {logic_wiring}
Cwire27 xlogic.bnh3_1 0 {logic_wiring}
Cwire28 xlogic.bnh4_1 0 {logic_wiring}
Cwire29 xlogic.bnh5_1 0 {logic_wiring}
Cwire30 xlogic.bnh6_1 0 {logic_wiring}
Cwire31 xlogic.bnl1_1 0 {logic_wiring}
Cwire32 xlogic.bnl2_1 0 {logic_wiring}
Cwire33 xlogic.bnl3_1 0 {logic_wiring}
Cwire34 xlogic.bnl4_1 0 {logic_wiring}
Cwire35 xlogic.bnl5_1 0 {logic_wiring}
Cwire36 xlogic.bnl6_1 0 {logic_wiring}
Cwire37 xlogic.bp0_1 0 {logic_wiring}
Cwire38 xlogic.bph1_1 0 {logic_wiring}
Cwire39 xlogic.bph2_1 0 {logic_wiring}
Cwire40 xlogic.bph3_1 0 {logic_wiring}
Cwire41 xlogic.bph4_1 0 {logic_wiring}
Cwire42 xlogic.bph5_1 0 {logic_wiring}
Cwire43 xlogic.bph6_1 0 {logic_wiring}
Cwire44 xlogic.bpl1_1 0 {logic_wiring}
Cwire45 xlogic.bpl2_1 0 {logic_wiring}
Cwire46 xlogic.bpl3_1 0 {logic_wiring}
Cwire47 xlogic.bpl4_1 0 {logic_wiring}
Cwire48 xlogic.bpl5_1 0 {logic_wiring}
Cwire49 xlogic.bpl6_1 0 {logic_wiring}
Cwire50 xlogic.ckn 0 {logic_wiring}
Cwire51 xlogic.ckp 0 {logic_wiring}
Cwire52 xlogic.clear_1 0 {logic_wiring}
Cwire53 xlogic.clear_2 0 {logic_wiring}
Cwire54 xlogic.clear_3 0 {logic_wiring}
Cwire55 xlogic.clearn 0 {logic_wiring}
Cwire56 xlogic.clearn0 0 {logic_wiring}
Cwire57 xlogic.clkcn 0 {logic_wiring}
Cwire58 xlogic.clkr 0 {logic_wiring}
Cwire59 xlogic.clksdelay_1 0 {logic_wiring}
Cwire60 xlogic.clksdelay_2 0 {logic_wiring}
Cwire61 xlogic.clksdelay_3 0 {logic_wiring}
Cwire62 xlogic.clksdelay_4 0 {logic_wiring}
Cwire63 xlogic.clksdelay_5 0 {logic_wiring}
Cwire64 xlogic.clksdelay_6 0 {logic_wiring}
Cwire65 xlogic.clksdelay_7 0 {logic_wiring}
Cwire66 xlogic.clksdelay_8 0 {logic_wiring}
Cwire67 xlogic.clksn 0 {logic_wiring}
Cwire68 xlogic.clkt 0 {logic_wiring}
Cwire69 xlogic.dec0 0 {logic_wiring}
Cwire70 xlogic.dec1 0 {logic_wiring}
Cwire71 xlogic.dec2 0 {logic_wiring}
Cwire72 xlogic.dec3 0 {logic_wiring}
Cwire73 xlogic.dec4 0 {logic_wiring}
Cwire74 xlogic.dec5 0 {logic_wiring}
Cwire75 xlogic.dec6 0 {logic_wiring}
Cwire76 xlogic.dec7 0 {logic_wiring}
Cwire77 xlogic.en0 0 {logic_wiring}
Cwire78 xlogic.en1 0 {logic_wiring}
Cwire79 xlogic.en2 0 {logic_wiring}
Cwire80 xlogic.en3 0 {logic_wiring}
Cwire81 xlogic.en4 0 {logic_wiring}
Cwire82 xlogic.en5 0 {logic_wiring}
Cwire83 xlogic.en6 0 {logic_wiring}
Cwire84 xlogic.en7 0 {logic_wiring}
Cwire85 xlogic.enn0 0 {logic_wiring}
Cwire86 xlogic.enn1 0 {logic_wiring}
Cwire87 xlogic.enn2 0 {logic_wiring}
Cwire88 xlogic.enn3 0 {logic_wiring}
Cwire89 xlogic.enn4 0 {logic_wiring}
Cwire90 xlogic.enn5 0 {logic_wiring}
Cwire91 xlogic.enn6 0 {logic_wiring}
Cwire92 xlogic.enn7 0 {logic_wiring}
Cwire93 xlogic.go0 0 {logic_wiring}
Cwire94 xlogic.go1 0 {logic_wiring}
Cwire95 xlogic.go2 0 {logic_wiring}
Cwire96 xlogic.go3 0 {logic_wiring}
Cwire97 xlogic.go4 0 {logic_wiring}
Cwire98 xlogic.go5 0 {logic_wiring}
Cwire99 xlogic.go6 0 {logic_wiring}
Cwire100 xlogic.go7 0 {logic_wiring}
Cwire101 xlogic.outnb 0 {logic_wiring}
Cwire102 xlogic.outni 0 {logic_wiring}
Cwire103 xlogic.outpb 0 {logic_wiring}
Cwire104 xlogic.outpi 0 {logic_wiring}
Cwire105 xlogic.q0 0 {logic_wiring}
Cwire106 xlogic.q1 0 {logic_wiring}
Cwire107 xlogic.q2 0 {logic_wiring}
Cwire108 xlogic.q3 0 {logic_wiring}
Cwire109 xlogic.q4 0 {logic_wiring}
Cwire110 xlogic.q5 0 {logic_wiring}
Cwire111 xlogic.q6 0 {logic_wiring}
Cwire112 xlogic.q7 0 {logic_wiring}
Cwire113 xlogic.qn0 0 {logic_wiring}
Cwire114 xlogic.qn1 0 {logic_wiring}
Cwire115 xlogic.qn2 0 {logic_wiring}
Cwire116 xlogic.qn3 0 {logic_wiring}
Cwire117 xlogic.qn4 0 {logic_wiring}
Cwire118 xlogic.qn5 0 {logic_wiring}
Cwire119 xlogic.qn6 0 {logic_wiring}
Cwire120 xlogic.qn7 0 {logic_wiring}
Cwire121 xlogic.qnb0 0 {logic_wiring}
Cwire122 xlogic.qnb1 0 {logic_wiring}
Cwire123 xlogic.qnb2 0 {logic_wiring}
Cwire124 xlogic.qnb3 0 {logic_wiring}
Cwire125 xlogic.qnb4 0 {logic_wiring}
Cwire126 xlogic.qnb5 0 {logic_wiring}
Cwire127 xlogic.qnb6 0 {logic_wiring}
Cwire128 xlogic.qnb7 0 {logic_wiring}
Cwire129 xlogic.qp0 0 {logic_wiring}
Cwire130 xlogic.qp1 0 {logic_wiring}
Cwire131 xlogic.qp2 0 {logic_wiring}
Cwire132 xlogic.qp3 0 {logic_wiring}
Cwire133 xlogic.qp4 0 {logic_wiring}
Cwire134 xlogic.qp5 0 {logic_wiring}
Cwire135 xlogic.qp6 0 {logic_wiring}
Cwire136 xlogic.qp7 0 {logic_wiring}
Cwire137 xlogic.qpb0 0 {logic_wiring}
Cwire138 xlogic.qpb1 0 {logic_wiring}
Cwire139 xlogic.qpb2 0 {logic_wiring}
Cwire140 xlogic.qpb3 0 {logic_wiring}
Cwire141 xlogic.qpb4 0 {logic_wiring}
Cwire142 xlogic.qpb5 0 {logic_wiring}
Cwire143 xlogic.qpb6 0 {logic_wiring}
Cwire144 xlogic.qpb7 0 {logic_wiring}
Cwire145 xlogic.readyd 0 {logic_wiring}
Cwire146 xlogic.readyn 0 {logic_wiring}
Cwire147 xlogic.readyx 0 {logic_wiring}
Cwire148 xlogic.reg0_m1 0 {logic_wiring}
Cwire149 xlogic.reg0_m2 0 {logic_wiring}
Cwire150 xlogic.reg0_s1 0 {logic_wiring}
Cwire151 xlogic.reg1_m1 0 {logic_wiring}
Cwire152 xlogic.reg1_m2 0 {logic_wiring}
Cwire153 xlogic.reg1_s1 0 {logic_wiring}
Cwire154 xlogic.reg2_m1 0 {logic_wiring}
Cwire155 xlogic.reg2_m2 0 {logic_wiring}
Cwire156 xlogic.reg2_s1 0 {logic_wiring}
Cwire157 xlogic.reg3_m1 0 {logic_wiring}
Cwire158 xlogic.reg3_m2 0 {logic_wiring}
Cwire159 xlogic.reg3_s1 0 {logic_wiring}
Cwire160 xlogic.reg4_m1 0 {logic_wiring}
Cwire161 xlogic.reg4_m2 0 {logic_wiring}
Cwire162 xlogic.reg4_s1 0 {logic_wiring}
Cwire163 xlogic.reg5_m1 0 {logic_wiring}
Cwire164 xlogic.reg5_m2 0 {logic_wiring}
Cwire165 xlogic.reg5_s1 0 {logic_wiring}
Cwire166 xlogic.reg6_m1 0 {logic_wiring}
Cwire167 xlogic.reg6_m2 0 {logic_wiring}
Cwire168 xlogic.reg6_s1 0 {logic_wiring}
Cwire169 xlogic.reg7_m1 0 {logic_wiring}
Cwire170 xlogic.reg7_m2 0 {logic_wiring}
Cwire171 xlogic.reg7_s1 0 {logic_wiring}
Cwire172 xlogic.req0 0 {logic_wiring}
Cwire173 xlogic.req1 0 {logic_wiring}
Cwire174 xlogic.sa0 0 {logic_wiring}
Cwire175 xlogic.sa1 0 {logic_wiring}
Cwire176 xlogic.sa2 0 {logic_wiring}
Cwire177 xlogic.sa3 0 {logic_wiring}
Cwire178 xlogic.sa4 0 {logic_wiring}
Cwire179 xlogic.sa5 0 {logic_wiring}
Cwire180 xlogic.sa6 0 {logic_wiring}
Cwire181 xlogic.settle1_1 0 {logic_wiring}
Cwire182 xlogic.settle2_1 0 {logic_wiring}
Cwire183 xlogic.settle3_1 0 {logic_wiring}
Cwire184 xlogic.settle4_1 0 {logic_wiring}
Cwire185 xlogic.settle5_1 0 {logic_wiring}
Cwire186 xlogic.settle6_1 0 {logic_wiring}
Cwire187 xlogic.settle7_1 0 {logic_wiring}
Cwire188 xlogic.settle7_2 0 {logic_wiring}
Cwire189 xlogic.settle7_3 0 {logic_wiring}
Cwire190 xlogic.settled1 0 {logic_wiring}
Cwire191 xlogic.settled2 0 {logic_wiring}
Cwire192 xlogic.settled3 0 {logic_wiring}
Cwire193 xlogic.settled4 0 {logic_wiring}
Cwire194 xlogic.settled5 0 {logic_wiring}
Cwire195 xlogic.settled6 0 {logic_wiring}
Cwire196 xlogic.settled7 0 {logic_wiring}
Cwire197 xlogic.sn0 0 {logic_wiring}
Cwire198 xlogic.sn1 0 {logic_wiring}
Cwire199 xlogic.sn2 0 {logic_wiring}
Cwire200 xlogic.sn3 0 {logic_wiring}
Cwire201 xlogic.sn4 0 {logic_wiring}
Cwire202 xlogic.sn5 0 {logic_wiring}
Cwire203 xlogic.sn6 0 {logic_wiring}
Cwire204 xlogic.sn7 0 {logic_wiring}
Cwire205 xlogic.sp0 0 {logic_wiring}
Cwire206 xlogic.sp1 0 {logic_wiring}
Cwire207 xlogic.sp2 0 {logic_wiring}
Cwire208 xlogic.sp3 0 {logic_wiring}
Cwire209 xlogic.sp4 0 {logic_wiring}
Cwire210 xlogic.sp5 0 {logic_wiring}
Cwire211 xlogic.sp6 0 {logic_wiring}
Cwire212 xlogic.sp7 0 {logic_wiring}
Cwire213 xlogic.start 0 {logic_wiring}
Cwire214 xlogic.taken0 0 {logic_wiring}
Cwire215 xlogic.taken1 0 {logic_wiring}
Cwire216 xlogic.taken2 0 {logic_wiring}
Cwire217 xlogic.taken3 0 {logic_wiring}
Cwire218 xlogic.taken4 0 {logic_wiring}
Cwire219 xlogic.taken5 0 {logic_wiring}
Cwire220 xlogic.taken6 0 {logic_wiring}
Cwire221 xlogic.taken7 0 {logic_wiring}
Cwire222 xlogic.transfer_1 0 {logic_wiring}
Cwire223 xlogic.transfer_2 0 {logic_wiring}
Cwire224 xlogic.transfer_3 0 {logic_wiring}
Cwire225 xlogic.und0 0 {logic_wiring}
Cwire226 xlogic.und1 0 {logic_wiring}
Cwire227 xlogic.und2 0 {logic_wiring}
Cwire228 xlogic.und3 0 {logic_wiring}
Cwire229 xlogic.und4 0 {logic_wiring}
Cwire230 xlogic.und5 0 {logic_wiring}
Cwire231 xlogic.und6 0 {logic_wiring}
Cwire232 xlogic.und7 0 {logic_wiring}
