* pair_schematic.spice  two-device cell, hand-written test input
.subckt pair a b g vss
XMA a g vss vss sg13_lv_nmos w=8.88u l=0.13u ng=2 m=1 rfmode=1
XMB b g vss vss sg13_lv_nmos w=4u l=0.26u ng=1 m=1
XC a b cap_cmim w=2.5e-6 l=2.5e-6 m=1
.ends
