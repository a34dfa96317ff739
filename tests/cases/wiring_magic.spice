* ============================================================================
* wiring_magic.spice  resistor network with known port resistances
* ============================================================================
* Known answers, every device's terminals on a net joined:
* srcp      1 ohm (fingers at 1 and 3 ohm)
* srcn      1 ohm (two 2 ohm paths in parallel)
* drp, drn  0 ohm (fingers on the port)
* outp      0.5 ohm to the tank plate
* vss       2 ohm to each bottom plate, 4 ohm between them
.subckt cell outp outn srcp srcn drp drn casp casn vss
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
X1 drp g__a srcp__n1 vss sg13_lv_nmos w=4u l=0.13u
X2 srcp__n2 g__a drp vss sg13_lv_nmos w=4u l=0.13u
X3 drn g__a srcn__n1 vss sg13_lv_nmos w=4u l=0.13u
X4 srcn__n1 g__a drn vss sg13_lv_nmos w=4u l=0.13u
X5 outp__n1 vss__n1 cap_cmim l=10u w=10u
X6 outn__n1 vss__n2 cap_cmim l=10u w=10u
X7 outp g__a casp__n1 vss sg13_lv_nmos w=4u l=0.26u
X8 outn g__a casn__n1 vss sg13_lv_nmos w=4u l=0.26u
.ends
