v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
lna_core.sch  differential cascode core with gain steering
==========================================================} -400 -560 0 0 0.35 0.35 {}
T {Positive half} 0 -60 0 0 0.4 0.4 {}
T {Negative half} 1400 -60 0 0 0.4 0.4 {}
T {Cascode node shared by main, steering and tank cascodes} 0 0 0 0 0.25 0.25 {}
T {Input, gate feed and neutralisation} 0 400 0 0 0.25 0.25 {}
T {Cn is about an eighth of Cgd1 on purpose. With full cancellation
Re Zin falls to about 22 ohm per side behind the pad, and the
residual Cgd1 feedback into the capacitive cascode node supplies
the missing real part. Lis must stay at 0.5 nH or less so that
the M1 drain stays capacitive.} 0 1300 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=srcp}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=srcn}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=drp}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=drn}
C {devices/iopin.sym} -400 -60 0 0 {name=p9 lab=casp}
C {devices/iopin.sym} -400 -30 0 0 {name=p10 lab=casn}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=vbias}
C {devices/ipin.sym} -400 30 0 0 {name=p12 lab=vcas}
C {devices/ipin.sym} -400 60 0 0 {name=p13 lab=steer}
C {devices/ipin.sym} -400 90 0 0 {name=p14 lab=steer_b}
C {devices/iopin.sym} -400 120 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -400 150 0 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=M2P l=0.26u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 120 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} 80 150 0 0 {name=l2 lab=vcas}
C {devices/lab_pin.sym} 120 180 0 1 {name=l3 lab=casp}
C {devices/lab_pin.sym} 120 150 0 1 {name=l4 lab=vss}
T {quarter of the 192 um on-width,
L = 0.26 um keeps gds low into the tank} 40 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=M3P l=0.26u w=144u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 150 0 0 {name=l6 lab=steer}
C {devices/lab_pin.sym} 420 180 0 1 {name=l7 lab=casp}
C {devices/lab_pin.sym} 420 150 0 1 {name=l8 lab=vss}
T {3 x M2, dumps 3/4 of the
current to vdd in the low range} 340 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=M4P l=0.26u w=144u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 120 0 1 {name=l9 lab=outp}
C {devices/lab_pin.sym} 680 150 0 0 {name=l10 lab=steer_b}
C {devices/lab_pin.sym} 720 180 0 1 {name=l11 lab=casp}
C {devices/lab_pin.sym} 720 150 0 1 {name=l12 lab=vss}
T {as wide as M3, holds the
on-width constant across ranges} 640 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 150 0 0 {name=CTP model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 120 0 1 {name=l13 lab=outp}
C {devices/lab_pin.sym} 1000 180 0 1 {name=l14 lab=vss}
T {1.06 pF tunes 3 nH Ld with the
mixer and drain loads to 2.45 GHz} 940 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 550 0 0 {name=CINP model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 520 0 1 {name=l15 lab=gp}
C {devices/lab_pin.sym} 100 580 0 1 {name=l16 lab=inp}
T {2.4 pF DC block, its -j27 ohm
is absorbed by Lg} 40 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 550 0 0 {name=RFP w=0.5e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 520 0 1 {name=l17 lab=gp}
C {devices/lab_pin.sym} 400 580 0 1 {name=l18 lab=vbias}
T {25.5 kohm gate feed, above
20 kohm to keep its noise small} 340 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 700 550 0 0 {name=M1P l=0.13u w=159.84u ng=36 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 720 520 0 1 {name=l19 lab=drp}
C {devices/lab_pin.sym} 680 550 0 0 {name=l20 lab=gp}
C {devices/lab_pin.sym} 720 580 0 1 {name=l21 lab=srcp}
C {devices/lab_pin.sym} 720 550 0 1 {name=l22 lab=vss}
T {3.6 mA, 1:36 to the bias replica (3.64 mA simulated
at typ, 3.59 to 3.65 mA over the corners), Cgs with the
150 fF pad sets input Q near 2} 640 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 550 0 0 {name=CNP model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 520 0 1 {name=l23 lab=gp}
C {devices/lab_pin.sym} 1000 580 0 1 {name=l24 lab=drn}
T {about 10 fF, an eighth of Cgd1,
set on the extracted core} 940 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=M2N l=0.26u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l31 lab=outn}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l32 lab=vcas}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l33 lab=casn}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l34 lab=vss}
T {same as M2P} 1440 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=M3N l=0.26u w=144u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l36 lab=steer}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l37 lab=casn}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l38 lab=vss}
T {same as M3P} 1740 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 150 0 0 {name=M4N l=0.26u w=144u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l39 lab=outn}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l40 lab=steer_b}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l41 lab=casn}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l42 lab=vss}
T {same as M4P} 2040 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 150 0 0 {name=CTN model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 120 0 1 {name=l43 lab=outn}
C {devices/lab_pin.sym} 2400 180 0 1 {name=l44 lab=vss}
T {same as CTP} 2340 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 550 0 0 {name=CINN model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 520 0 1 {name=l45 lab=gn}
C {devices/lab_pin.sym} 1500 580 0 1 {name=l46 lab=inn}
T {same as CINP} 1440 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 550 0 0 {name=RFN w=0.5e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 520 0 1 {name=l47 lab=gn}
C {devices/lab_pin.sym} 1800 580 0 1 {name=l48 lab=vbias}
T {same as RFP} 1740 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2100 550 0 0 {name=M1N l=0.13u w=159.84u ng=36 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l49 lab=drn}
C {devices/lab_pin.sym} 2080 550 0 0 {name=l50 lab=gn}
C {devices/lab_pin.sym} 2120 580 0 1 {name=l51 lab=srcn}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l52 lab=vss}
T {same as M1P} 2040 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 550 0 0 {name=CNN model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 520 0 1 {name=l53 lab=gn}
C {devices/lab_pin.sym} 2400 580 0 1 {name=l54 lab=drp}
T {same as CNP} 2340 610 0 0 0.2 0.2 {}
