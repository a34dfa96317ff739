m1 Y bench: gate admittances of one M1 in four netlist forms at 2.45 GHz

* ============================================================================
* m1_y.sp  Y-parameters of M1, schematic against drawn forms
* ============================================================================
* Run from build/m1y after layout/m1_forms.py has written forms.spice and
* models.spice there (make m1y). Bias is the M1 operating point of the
* schematic at typ: gate 0.598 V, drain 0.393 V, source 4.8 mV.
.include models.spice
.include forms.spice
.temp 27

.param vgate = 0.598
.param vdrain = 0.393
.param vsource = 0.0048

* ----------------------------------------------------------------------------
* One circuit per form, drain and source AC-grounded
* ----------------------------------------------------------------------------
Vg1 g1 0 dc {vgate} ac 1
Vd1 d1 0 dc {vdrain} ac 0
Vs1 s1 0 dc {vsource}
X1  d1 g1 s1 m1_schematic

Vg2 g2 0 dc {vgate} ac 1
Vd2 d2 0 dc {vdrain} ac 0
Vs2 s2 0 dc {vsource}
X2  d2 g2 s2 m1_fingers

Vg3 g3 0 dc {vgate} ac 1
Vd3 d3 0 dc {vdrain} ac 0
Vs3 s3 0 dc {vsource}
X3  d3 g3 s3 m1_merged0

Vg4 g4 0 dc {vgate} ac 1
Vd4 d4 0 dc {vdrain} ac 0
Vs4 s4 0 dc {vsource}
X4  d4 g4 s4 m1_merged1

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* The source currents flow into the positive node, so the current into each
* gate or drain is the negative of i(V).
.control
set num_threads=1
let omega = 2*pi*2.45e9

op
foreach k 1 2 3 4
  let id_ma = -i(vd$k)*1e3
  echo "id_$k = $&id_ma mA"
end

ac lin 1 2.45G 2.45G
foreach k 1 2 3 4
  let y11 = -i(vg$k)
  let y21 = -i(vd$k)
  let cgg = imag(y11)/omega*1e15
  let rey11 = real(y11)*1e3
  let y21mag = abs(y21)*1e3
  echo "cgg_$k = $&cgg fF"
  echo "re_y11_$k = $&rey11 mS"
  echo "y21_$k = $&y21mag mS"
end

foreach k 1 2 3 4
  alter vg$k acmag = 0
  alter vd$k acmag = 1
end
ac lin 1 2.45G 2.45G
foreach k 1 2 3 4
  let y12 = -i(vg$k)
  let cgd = -imag(y12)/omega*1e15
  echo "cgd_$k = $&cgd fF"
end
.endc
.end
