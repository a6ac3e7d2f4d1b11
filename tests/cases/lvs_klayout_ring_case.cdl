* schematic of the clean layout drawn by guard_ring_cases.py
.subckt guard_ring_case vss
MN1 a g1 b vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MN2 b g2 c vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MP1 d g3 e nb sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MP2 e g4 f nb sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
