v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================================
lna_decap  supply decoupling with damping
==========================================================================} 0 -300 0 0 0.3 0.3 {}
T {The 1 nH supply bondwire and a bare 20 pF ring near 1.1 GHz with Q of 35.
Half the capacitance sits behind 10 ohm, close to sqrt(L/C), to damp it.} 0 -200 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -70 0 0 {name=p2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 100 30 0 1 {name=l2 lab=vss}
T {5 pF bare, RF return} 120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 300 30 0 1 {name=l4 lab=vss}
T {5 pF bare, RF return} 320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C3 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 500 30 0 1 {name=l6 lab=damp1}
T {5 pF behind the damper} 520 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=R1 w=20e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 70 0 1 {name=l7 lab=damp1}
C {devices/lab_pin.sym} 500 130 0 1 {name=l8 lab=vss}
T {10 ohm, near sqrt(L/C) of bondwire and decap} 520 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C4 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 700 30 0 1 {name=l10 lab=damp2}
T {5 pF behind the damper} 720 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=R2 w=20e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 70 0 1 {name=l11 lab=damp2}
C {devices/lab_pin.sym} 700 130 0 1 {name=l12 lab=vss}
T {10 ohm} 720 90 0 0 0.2 0.2 {}
