v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================================
lna_bias.sch  cascode-mirror bias for M1 and the cascodes
==========================================================================} 0 -800 0 0 0.4 0.4 {}

T {Ports} 0 -600 0 0 0.3 0.3 {}
C {devices/ipin.sym} 20 -540 0 0 {name=p1 lab=iref}
C {devices/opin.sym} 0 -510 0 0 {name=p2 lab=vbias}
C {devices/opin.sym} 0 -480 0 0 {name=p3 lab=vcas}
C {devices/iopin.sym} 0 -450 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 -420 0 0 {name=p5 lab=vss}

T {Reference mirror} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MCR l=0.26u w=5.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l2 lab=vcas}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l3 lab=cr}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l4 lab=vss}
T {192u / 36 of M2 + M4, 18.75 uA/um as in the core.
With 0.2 V across it, cr sits 5 to 22 mV below the M1 drain.} 140 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 100 100 0 0 {name=MBR l=0.13u w=4.44u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l5 lab=cr}
C {devices/lab_pin.sym} 80 100 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 120 130 0 1 {name=l7 lab=replica_source}
C {devices/lab_pin.sym} 120 100 0 1 {name=l8 lab=vss}
T {one 4.44u finger of M1. The core draws
36.3 to 36.5 times its current, 3.59 to 3.65 mA.} 140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 300 0 0 {name=RLOSS w=4e-6 l=1.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 270 0 1 {name=l87 lab=replica_source}
C {devices/lab_pin.sym} 120 330 0 1 {name=l88 lab=vss}
T {89 ohm, 36 x the 2.46 ohm
loss of the 1.6 nH Ls at Q = 10} 140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=RF w=1e-6 l=0.887e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l9 lab=iref}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l10 lab=vbias}
T {300 ohm. More slows power-up, because the M1 gates
draw their charge from iref through it.} 420 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=CB model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 1 {name=l11 lab=vbias}
C {devices/lab_pin.sym} 400 130 0 1 {name=l12 lab=vss}
T {2 pF} 420 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 700 100 0 0 {name=MNB l=0.13u w=1.11u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l13 lab=pb}
C {devices/lab_pin.sym} 680 100 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 720 130 0 1 {name=l15 lab=mirror_source}
C {devices/lab_pin.sym} 720 100 0 1 {name=l16 lab=vss}
T {MBR /4, 20 to 25 uA into the PMOS mirror} 740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 300 0 0 {name=RLOSS_MIRROR w=1e-6 l=1.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 270 0 1 {name=l89 lab=mirror_source}
C {devices/lab_pin.sym} 720 330 0 1 {name=l90 lab=vss}
T {4 x RLOSS} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MPB l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l18 lab=pb}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l19 lab=pb}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l20 lab=vdd}
T {PMOS unit. At 1.08 V, MPR and MPF keep 0.12 to 0.15 V,
about their Vdsat, and enter triode by 50 mV at slow_hot.} 740 -180 0 0 0.2 0.2 {}

T {vcas replica} 1000 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MPR l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l22 lab=pb}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l23 lab=a}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l24 lab=vdd}
T {one unit, 17 to 25 uA} 1140 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=MFR l=0.13u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l25 lab=a}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l26 lab=vg}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l27 lab=vg}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l28 lab=a}
T {MF /6, level shift to the follower gate} 1140 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MDR l=0.26u w=1.37u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l29 lab=vg}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l30 lab=a}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l31 lab=y}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l32 lab=vss}
T {cascode on-width /140, tracks the cascode Vgs.
It sits at the edge of saturation, which holds
the loop gain of a, vg and MFR near 1.} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 500 0 0 {name=RY w=0.5e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l33 lab=y}
C {devices/lab_pin.sym} 1100 530 0 1 {name=l34 lab=vss}
T {17 kohm, leaves M1 0.11 to 0.26 V
above its Vdsat over the corner grid} 1120 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=CG model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l35 lab=vg}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l36 lab=vdd}
T {0.34 pF to vdd. At power-up vg must
come in from above, or the follower
drags vcas low and MPF alone
recovers it in several hundred ns.} 1420 150 0 0 0.2 0.2 {}

T {Follower} 1700 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MPF l=0.5u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l38 lab=pb}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l39 lab=vcas}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l40 lab=vdd}
T {six units, 107 to 149 uA} 1840 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=MF l=0.13u w=360u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l41 lab=vcas}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l42 lab=vg}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l44 lab=vcas}
T {six MFR, wide for gm, 230 to 390 ohm at vcas} 1840 150 0 0 0.2 0.2 {}

T {vcas decoupling} 2100 -260 0 0 0.3 0.3 {}
T {13 cells of 8.2 pF, 107 pF in all, each under the 5625 um2 MIM limit.
They go to vdd so that vcas starts high at power-up and is pulled
down by MF, its strong direction. It then dips 0.08 to 0.27 V below
its final value while the reference charges the M1 gates.} 2100 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CV1 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l45 lab=vcas}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2220 0 0 0 {name=CV2 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l47 lab=vcas}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2340 0 0 0 {name=CV3 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 -30 0 1 {name=l49 lab=vcas}
C {devices/lab_pin.sym} 2340 30 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2460 0 0 0 {name=CV4 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2460 -30 0 1 {name=l51 lab=vcas}
C {devices/lab_pin.sym} 2460 30 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2580 0 0 0 {name=CV5 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -30 0 1 {name=l53 lab=vcas}
C {devices/lab_pin.sym} 2580 30 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2700 0 0 0 {name=CV6 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -30 0 1 {name=l55 lab=vcas}
C {devices/lab_pin.sym} 2700 30 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2820 0 0 0 {name=CV7 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l57 lab=vcas}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2100 200 0 0 {name=CV8 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l59 lab=vcas}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2220 200 0 0 {name=CV9 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l61 lab=vcas}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2340 200 0 0 {name=CV10 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 170 0 1 {name=l63 lab=vcas}
C {devices/lab_pin.sym} 2340 230 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2460 200 0 0 {name=CV11 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2460 170 0 1 {name=l65 lab=vcas}
C {devices/lab_pin.sym} 2460 230 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2580 200 0 0 {name=CV12 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2580 170 0 1 {name=l67 lab=vcas}
C {devices/lab_pin.sym} 2580 230 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2700 200 0 0 {name=CV13 model=cap_cmim w=74e-6 l=74e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 170 0 1 {name=l69 lab=vcas}
C {devices/lab_pin.sym} 2700 230 0 1 {name=l70 lab=vdd}

T {Reference clamp} 0 1000 0 0 0.3 0.3 {}
T {With vdd absent the reference would lift iref, vbias and both M1 gates
to its compliance, and M1 would surge when vdd arrives. MSENSE, fed by
iref alone, then turns MCLAMP on as a diode that holds iref near one Vgs.
MRELEASE opens the clamp once vdd is up.} 0 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1300 0 0 {name=MSENSE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1270 0 1 {name=l91 lab=iref}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 120 1330 0 1 {name=l93 lab=no_supply}
C {devices/lab_pin.sym} 120 1300 0 1 {name=l94 lab=iref}
T {own well on iref} 140 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=MRELEASE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l95 lab=no_supply}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1300 0 0 {name=MCLAMP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 1 {name=l99 lab=iref}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l100 lab=no_supply}
C {devices/lab_pin.sym} 720 1330 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 720 1300 0 1 {name=l102 lab=vss}
T {wide, so iref holds below the normal vbias} 740 1350 0 0 0.2 0.2 {}

T {Wire loads} 0 640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 1 {name=l71 lab=iref}
C {devices/lab_pin.sym} 0 830 0 1 {name=l72 lab=vss}
T {pin route} 20 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 800 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 150 770 0 1 {name=l73 lab=vbias}
C {devices/lab_pin.sym} 150 830 0 1 {name=l74 lab=vss}
T {route to the core feeds} 170 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 800 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 1 {name=l75 lab=vcas}
C {devices/lab_pin.sym} 300 830 0 1 {name=l76 lab=vss}
T {route to the core and gsel} 320 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 800 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 450 770 0 1 {name=l77 lab=cr}
C {devices/lab_pin.sym} 450 830 0 1 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 1 {name=l79 lab=pb}
C {devices/lab_pin.sym} 600 830 0 1 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 800 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 750 770 0 1 {name=l81 lab=a}
C {devices/lab_pin.sym} 750 830 0 1 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 800 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 1 {name=l83 lab=vg}
C {devices/lab_pin.sym} 900 830 0 1 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 800 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1050 770 0 1 {name=l85 lab=y}
C {devices/lab_pin.sym} 1050 830 0 1 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 800 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l103 lab=replica_source}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 800 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1350 770 0 1 {name=l105 lab=mirror_source}
C {devices/lab_pin.sym} 1350 830 0 1 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 800 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l107 lab=no_supply}
C {devices/lab_pin.sym} 1500 830 0 1 {name=l108 lab=vss}
