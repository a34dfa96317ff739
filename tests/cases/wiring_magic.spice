* ============================================================================
* wiring_magic.spice  resistor network with known port resistances
* ============================================================================
* Known answers, every device's terminals on a net joined:
* srcp      1 ohm (fingers at 1 and 3 ohm)
* srcn      1 ohm (two 2 ohm paths in parallel)
* drp, drn  0 ohm (fingers on the port)
* outp      0.5 ohm to the tank plate
* vss       2 ohm to each bottom plate, 4 ohm between them
* gp, gn    4 and 6 ohm from the input capacitor's top plate
.subckt cell outp outn srcp srcn drp drn casp casn inp inn vss
Ra srcp srcp__n1 1
Rb srcp__n1 srcp__n2 2
Rc srcn srcn__n1 2
Rd srcn srcn__n1 2
Re outp outp__n1 0.5
Rf outn outn__n1 0.5
Rg vss vss__n1 2
Rh vss vss__n2 2
Ri casp casp__n1 3
Rj casn casn__n1 3.2
X1 drp gp__a srcp__n1 vss sg13_lv_nmos w=4u l=0.13u
X2 srcp__n2 gp__a drp vss sg13_lv_nmos w=4u l=0.13u
X3 drn gn__a srcn__n1 vss sg13_lv_nmos w=4u l=0.13u
X4 srcn__n1 gn__a drn vss sg13_lv_nmos w=4u l=0.13u
X5 outp__n1 vss__n1 cap_cmim l=10u w=10u
X6 outn__n1 vss__n2 cap_cmim l=10u w=10u
X7 outp g__a casp__n1 vss sg13_lv_nmos w=4u l=0.26u
X8 outn g__a casn__n1 vss sg13_lv_nmos w=4u l=0.26u
Rk gp__t1 gp__a 4
Rl gn__t1 gn__b 3
Rm gn__b gn__a 3
X9 gp__t1 inp cap_cmim l=20u w=20u
X10 gn__t1 inn cap_cmim l=20u w=20u
.ends
