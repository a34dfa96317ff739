lna model m1 bench: Y-parameters, transfer curve and passives of one input half

* ============================================================================
* m1.sp  lone M1 at its bias and the drawn input passives
* ============================================================================
* bias.spice and devices.spice are written by the model command. M1, Cin, Cn
* and the gate feed are the instance lines of the netlist under test.
.include bias.spice
.include devices.spice

* ----------------------------------------------------------------------------
* M1, one copy per driven terminal, bulk on vss
* ----------------------------------------------------------------------------
Vg1 g1 0 dc {v_gate}   ac 1
Vd1 d1 0 dc {v_drain}  ac 0
Vs1 s1 0 dc {v_source} ac 0
X1  d1 g1 s1 0 m1

Vg2 g2 0 dc {v_gate}   ac 0
Vd2 d2 0 dc {v_drain}  ac 1
Vs2 s2 0 dc {v_source} ac 0
X2  d2 g2 s2 0 m1

Vg3 g3 0 dc {v_gate}   ac 0
Vd3 d3 0 dc {v_drain}  ac 0
Vs3 s3 0 dc {v_source} ac 1
X3  d3 g3 s3 0 m1

* ----------------------------------------------------------------------------
* Passives, one terminal driven and the other on ground
* ----------------------------------------------------------------------------
Vcin  cin  0 dc 0 ac 1
Xcin  cin  0 input_cap
Vcn   cn   0 dc 0 ac 1
Xcn   cn   0 neutral_cap
Vfeed feed 0 dc 0 ac 1
Xfeed feed 0 gate_feed

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* The current into a terminal is the negative of i(V) of its source. Each
* column pair of m1_y.txt is one current into a terminal, y_dg being the
* drain current for a volt on the gate.
.control
set num_threads=1
op
let id = -i(vd1)
wrdata m1_op.txt id

ac lin 11 2.2G 2.7G
let y_gg = -i(vg1)
let y_dg = -i(vd1)
let y_sg = -i(vs1)
let y_gd = -i(vg2)
let y_dd = -i(vd2)
let y_sd = -i(vs2)
let y_gs = -i(vg3)
let y_ds = -i(vd3)
let y_ss = -i(vs3)
wrdata m1_y.txt y_gg y_dg y_sg y_gd y_dd y_sd y_gs y_ds y_ss
let y_cin = -i(vcin)
let y_cn = -i(vcn)
let y_feed = -i(vfeed)
wrdata passives_y.txt y_cin y_cn y_feed

dc vg1 $&v_gate_low $&v_gate_high $&v_gate_step
let id = -i(vd1)
wrdata m1_dc.txt id
.endc
.end
