v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================================
lna  top level: blocks and lumped inductors
==========================================================================} 0 -400 0 0 0.3 0.3 {}
T {Inductors are lumped models outside the drawn core. Ls, Lis and Ld are on-chip spirals at Q = 10.} 0 -300 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 -170 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 100 -200 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 100 -170 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 0 -140 0 0 {name=p5 lab=gsel}
C {devices/ipin.sym} 0 -110 0 0 {name=p6 lab=iref}
C {devices/iopin.sym} 100 -140 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 100 -110 0 0 {name=p8 lab=vss}

C {lna_core.sym} 600 400 0 0 {name=xcore}
C {devices/lab_pin.sym} 460 260 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 460 280 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} 740 260 0 1 {name=l3 lab=outp}
C {devices/lab_pin.sym} 740 280 0 1 {name=l4 lab=outn}
C {devices/lab_pin.sym} 740 480 0 1 {name=l5 lab=srcp}
C {devices/lab_pin.sym} 740 500 0 1 {name=l6 lab=srcn}
C {devices/lab_pin.sym} 740 340 0 1 {name=l7 lab=drp}
C {devices/lab_pin.sym} 740 360 0 1 {name=l8 lab=drn}
C {devices/lab_pin.sym} 740 400 0 1 {name=l9 lab=casp}
C {devices/lab_pin.sym} 740 420 0 1 {name=l10 lab=casn}
C {devices/lab_pin.sym} 460 440 0 0 {name=l11 lab=vbias}
C {devices/lab_pin.sym} 460 460 0 0 {name=l12 lab=vcas}
C {devices/lab_pin.sym} 460 480 0 0 {name=l13 lab=steer}
C {devices/lab_pin.sym} 460 500 0 0 {name=l14 lab=steer_b}
C {devices/lab_pin.sym} 600 200 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 600 600 0 1 {name=l16 lab=vss}

C {lna_bias.sym} 200 400 0 0 {name=xbias}
C {devices/lab_pin.sym} 120 380 0 0 {name=l17 lab=iref}
C {devices/lab_pin.sym} 280 380 0 1 {name=l18 lab=vbias}
C {devices/lab_pin.sym} 280 420 0 1 {name=l19 lab=vcas}
C {devices/lab_pin.sym} 200 320 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 200 480 0 1 {name=l21 lab=vss}

C {lna_gsel.sym} 200 700 0 0 {name=xgsel}
C {devices/lab_pin.sym} 120 680 0 0 {name=l22 lab=gsel}
C {devices/lab_pin.sym} 280 680 0 1 {name=l23 lab=steer}
C {devices/lab_pin.sym} 280 720 0 1 {name=l24 lab=steer_b}
C {devices/lab_pin.sym} 180 620 0 0 {name=l25 lab=vcas}
C {devices/lab_pin.sym} 220 620 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 200 780 0 1 {name=l27 lab=vss}

C {lna_decap.sym} 200 1000 0 0 {name=xdecap}
C {devices/lab_pin.sym} 200 940 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 200 1060 0 1 {name=l29 lab=vss}

C {ind_q.sym} 1000 300 0 0 {name=Ldp l=3n q=10}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l31 lab=outp}
C {devices/lab_pin.sym} 980 300 0 0 {name=l32 lab=vss}
T {tunes the 1.4 pF on each output to 2.45 GHz} 1040 290 0 0 0.2 0.2 {}
C {ind_q.sym} 1300 300 0 0 {name=Ldn l=3n q=10}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l34 lab=outn}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l35 lab=vss}
C {ind_q.sym} 1000 500 0 0 {name=Lisp l=0.4n q=10}
C {devices/lab_pin.sym} 1000 470 0 1 {name=l36 lab=drp}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l37 lab=casp}
C {devices/lab_pin.sym} 980 500 0 0 {name=l38 lab=vss}
T {small, so the M1 drain stays capacitive} 1040 490 0 0 0.2 0.2 {}
C {ind_q.sym} 1300 500 0 0 {name=Lisn l=0.4n q=10}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l39 lab=drn}
C {devices/lab_pin.sym} 1300 530 0 1 {name=l40 lab=casn}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l41 lab=vss}
C {ind_q.sym} 1000 700 0 0 {name=Lsp l=1.6n q=10}
C {devices/lab_pin.sym} 1000 670 0 1 {name=l42 lab=srcp}
C {devices/lab_pin.sym} 1000 730 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 980 700 0 0 {name=l44 lab=vss}
T {Re Zin near 113 ohm at each pin on the drawn core, which the pad and Lg bring to 50 ohm} 1040 690 0 0 0.2 0.2 {}
C {ind_q.sym} 1300 700 0 0 {name=Lsn l=1.6n q=10}
C {devices/lab_pin.sym} 1300 670 0 1 {name=l45 lab=srcn}
C {devices/lab_pin.sym} 1300 730 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l47 lab=vss}

C {sg13g2_pr/cap_cpara.sym} 1600 300 0 0 {name=CWVB model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 1600 270 0 1 {name=l48 lab=vbias}
C {devices/lab_pin.sym} 1600 330 0 1 {name=l49 lab=vss}
T {route, bias to core} 1620 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 300 0 0 {name=CWVC model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l50 lab=vcas}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l51 lab=vss}
T {route, bias to core and driver} 1820 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 500 0 0 {name=CWST model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1600 470 0 1 {name=l52 lab=steer}
C {devices/lab_pin.sym} 1600 530 0 1 {name=l53 lab=vss}
T {route, driver to both halves} 1620 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 500 0 0 {name=CWSB model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1800 470 0 1 {name=l54 lab=steer_b}
C {devices/lab_pin.sym} 1800 530 0 1 {name=l55 lab=vss}
