* pair_magic.spice  the same cell as Magic writes it, hand-written test input
.subckt pair a b g vss
X0 a g vss vss sg13_lv_nmos ad=0.8436p pd=4.82u as=0.5p ps=3u w=4.44u l=0.13u pre_layout=0 rfmode=1
X1 vss g a vss sg13_lv_nmos ad=0.5p pd=3u as=0.8436p ps=4.82u w=4.44u l=0.13u pre_layout=0 rfmode=1
X2 b g vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.26u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.26u pre_layout=0
X4 a b cap_cmim l=2.5u w=2.5u
Cw0 a g 2.5e-15
Cw1 g vss 1.5e-14
.ends
