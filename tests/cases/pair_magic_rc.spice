* ============================================================================
* pair_magic_rc.spice  the pair cell with a resistor network, hand-written
* ============================================================================
* Known answers for XMA, its two fingers joined:
* drain      a__XMA_d, 6 ohm from a (1 ohm, then two 10 ohm stubs)
* gate       g__XMA_g, 2.5 ohm from g
* source     vss__XMA_s, 2 ohm from vss
* areas      ad 1.6872p, as 1p, pd 9.64u, ps 6u
* Ra4 and Cw3 lie inside the joined drain and drop out. Cw0 and Cw1 sit
* between XMA's gate and its own drain and source, so pre_layout = 1
* drops them. Cw2 stays.
.subckt pair a b g vss
X0 a__t0 g__t0 vss__t0 vss__t2 sg13_lv_nmos ad=0.8436p pd=4.82u as=0.5p ps=3u w=4.44u l=0.13u pre_layout=0 rfmode=1
X1 vss__t1 g__t1 a__t1 vss__t2 sg13_lv_nmos ad=0.5p pd=3u as=0.8436p ps=4.82u w=4.44u l=0.13u pre_layout=0 rfmode=1
X2 b g__t2 vss__t3 vss__t3 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.26u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.26u pre_layout=0
X4 a__t2 b cap_cmim l=2.5u w=2.5u
Ra1 a a__n0 1
Ra2 a__n0 a__t0 10
Ra3 a__n0 a__t1 10
Ra4 a__t0 a__t1 40
Ra5 a__n0 a__t2 2
Rg1 g g__t0 5
Rg2 g g__t1 5
Rg3 g g__t2 3
Rs1 vss vss__t0 4
Rs2 vss vss__t1 4
Rs3 vss vss__t2 1
Rs4 vss vss__t3 1
Cw0 a__n0 g__t0 2.5e-15
Cw1 g vss__t1 1.5e-14
Cw2 a__t2 b 1e-15
Cw3 a__t0 a__t1 1e-16
.ends
