v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
lna_gsel.sch  gain-select driver for the steering cascodes
==============================================================} -400 -500 0 0 0.4 0.4 {}
T {Ports} -400 -330 0 0 0.3 0.3 {}
C {devices/ipin.sym} -350 -260 0 0 {name=p1 lab=gsel}
C {devices/opin.sym} -370 -230 0 0 {name=p2 lab=steer}
C {devices/opin.sym} -370 -200 0 0 {name=p3 lab=steer_b}
C {devices/iopin.sym} -370 -170 0 0 {name=p4 lab=vcas}
C {devices/iopin.sym} -370 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -370 -110 0 0 {name=p6 lab=vss}

T {Input stage, from vdd} -40 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 lab=gsel}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=gsel_b}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 lab=gsel}
C {devices/lab_pin.sym} 20 70 0 1 {name=l6 lab=gsel_b}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {6 fF pin load behind the 1 kohm feed} 90 -20 0 0 0.2 0.2 {}

T {Complement for the steer_b chain} 360 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 400 0 0 {name=l9 lab=gsel_b}
C {devices/lab_pin.sym} 420 370 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 430 0 1 {name=l11 lab=gsel_local}
C {devices/lab_pin.sym} 420 400 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l13 lab=gsel_b}
C {devices/lab_pin.sym} 420 570 0 1 {name=l14 lab=gsel_local}
C {devices/lab_pin.sym} 420 630 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=l16 lab=vss}
T {Same size as the input stage, so the
extra stage of this chain stays short} 490 480 0 0 0.2 0.2 {}

T {Predrivers, from vdd} 760 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l17 lab=gsel_b}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l19 lab=drive_steer}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 100 0 0 {name=l21 lab=gsel_b}
C {devices/lab_pin.sym} 820 70 0 1 {name=l22 lab=drive_steer}
C {devices/lab_pin.sym} 820 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MP4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 400 0 0 {name=l25 lab=gsel_local}
C {devices/lab_pin.sym} 820 370 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 820 430 0 1 {name=l27 lab=drive_steer_b}
C {devices/lab_pin.sym} 820 400 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MN4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l29 lab=gsel_local}
C {devices/lab_pin.sym} 820 570 0 1 {name=l30 lab=drive_steer_b}
C {devices/lab_pin.sym} 820 630 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 820 600 0 1 {name=l32 lab=vss}
T {Weak pull-up turns the output NMOS on
late, so the rising steer net leads and
the nets cross above mid-swing} 890 -20 0 0 0.2 0.2 {}
T {Weak pull-up as in MP3 and MN3} 890 480 0 0 0.2 0.2 {}

T {Output stages, from vcas} 1160 -220 0 0 0.3 0.3 {}
T {The PMOS n-well is tied to vcas, so no junction joins vdd to vcas.} 1160 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP5 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l33 lab=drive_steer}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l34 lab=vcas}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l35 lab=steer}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l36 lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l37 lab=drive_steer}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l38 lab=steer}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MP6 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l41 lab=drive_steer_b}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l42 lab=vcas}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l43 lab=steer_b}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l44 lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l45 lab=drive_steer_b}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l46 lab=steer_b}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l48 lab=vss}
T {MP5, MP6: about 100 ohm on at slow_cold,
so tau stays under 0.4 ns with the 2 pF} 1290 -60 0 0 0.2 0.2 {}
T {MN5, MN6: a quarter of the pull-up
strength keeps the crossing above
mid-swing at fast_cold} 1290 140 0 0 0.2 0.2 {}

T {Common-mode decoupling} 1560 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l49 lab=steer}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 500 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 470 0 1 {name=l51 lab=steer_b}
C {devices/lab_pin.sym} 1600 530 0 1 {name=l52 lab=vss}
T {2 pF grounds the M3 and M4 gates
in common mode, 28 ohm at 2.45 GHz.
Every rising edge draws its charge
from vcas, so keep it no larger.} 1660 60 0 0 0.2 0.2 {}

T {Wire loads} -40 820 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 950 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 920 0 1 {name=l53 lab=gsel}
C {devices/lab_pin.sym} 0 980 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 950 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 200 920 0 1 {name=l55 lab=gsel_b}
C {devices/lab_pin.sym} 200 980 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 950 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 400 920 0 1 {name=l57 lab=gsel_local}
C {devices/lab_pin.sym} 400 980 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 950 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 600 920 0 1 {name=l59 lab=drive_steer}
C {devices/lab_pin.sym} 600 980 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 950 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 800 920 0 1 {name=l61 lab=drive_steer_b}
C {devices/lab_pin.sym} 800 980 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 950 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1000 920 0 1 {name=l63 lab=steer}
C {devices/lab_pin.sym} 1000 980 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 950 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1200 920 0 1 {name=l65 lab=steer_b}
C {devices/lab_pin.sym} 1200 980 0 1 {name=l66 lab=vss}
T {Routes inside the block only. The runs to the
M3 and M4 gates of both halves are loaded where
the top level joins the blocks.} -40 1020 0 0 0.2 0.2 {}
