* ============================================================================
* wiring_schematic.spice  two-device cell for the wiring resistance tests
* ============================================================================
.subckt cell outp outn srcp srcn drp drn casp casn inp inn vss
XMP drp gp srcp vss sg13_lv_nmos w=8u l=0.13u ng=2
XMN drn gn srcn vss sg13_lv_nmos w=8u l=0.13u ng=2
XCTP outp vss cap_cmim w=10e-6 l=10e-6
XCTN outn vss cap_cmim w=10e-6 l=10e-6
XMCP outp g casp vss sg13_lv_nmos w=4u l=0.26u ng=1
XMCN outn g casn vss sg13_lv_nmos w=4u l=0.26u ng=1
XCINP gp inp cap_cmim w=20e-6 l=20e-6
XCINN gn inn cap_cmim w=20e-6 l=20e-6
.ends
