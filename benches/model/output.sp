lna model output bench: cascode trio and tank of both halves

* ============================================================================
* output.sp  cascode Y-parameters, tank impedance and output limit
* ============================================================================
* bias.spice and devices.spice are written by the model command. The trio,
* the tank and the mixer load are the instance lines of the netlists under
* test. Every level is held by a source at the value of the joined circuit's
* operating point in the range run. Tone files are named by the gate
* amplitude (tone_20m.txt is 20 mV), and each holds the differential output,
* the differential cascode node and the held M1 drain current.
.include bias.spice
.include devices.spice

* ----------------------------------------------------------------------------
* Gate levels of the range
* ----------------------------------------------------------------------------
Vdd    vdd     0 dc {v_supply}
Vcas   vcas    0 dc {v_cascode_gate}
Vsteer steer   0 dc {v_steer}
Vsteerb steer_b 0 dc {v_steer_b}

* ----------------------------------------------------------------------------
* Trio Y-parameters, one copy per driven port
* ----------------------------------------------------------------------------
Vc1 c1 0 dc {v_cascode} ac 1
Vo1 o1 0 dc {v_out}     ac 0
X1  o1 c1 vcas steer steer_b vdd trio

Vc2 c2 0 dc {v_cascode} ac 0
Vo2 o2 0 dc {v_out}     ac 1
X2  o2 c2 vcas steer steer_b vdd trio

* ----------------------------------------------------------------------------
* Tank alone, driven by a 1 A AC current
* ----------------------------------------------------------------------------
Itank  0 t dc 0 ac 1
X3     t vdd tank

* ----------------------------------------------------------------------------
* Output limit: both halves from the M1 gate, through Lis, the trios and the
* tanks to the mixer load, with a gate tone of amplitude drive
* ----------------------------------------------------------------------------
* Each M1 source returns through its own Ls, so M1 keeps the output
* resistance it has in the circuit. The cascode node is driven by M1 and not
* by a current source, because only M1 can give up current when the
* cascodes run out of headroom.
.param drive = 2m
Vgp  gp  0 dc {v_gate} sin({v_gate}  {drive} 2.45G)
Vgn  gn  0 dc {v_gate} sin({v_gate} {-drive} 2.45G)
X4   dp gp sp 0 m1
X5   dn gn sn 0 m1
X13  sp degeneration
X14  sn degeneration
X6   dp cp interstage
X7   dn cn interstage
X8   op cp vcas steer steer_b vdd trio
X9   on cn vcas steer steer_b vdd trio
X10  op vdd tank
X11  on vdd tank
X12  op on 0 mixer_load

* ----------------------------------------------------------------------------
* M1 alone from the same gate, its drain current into a held cascode node
* ----------------------------------------------------------------------------
* This copy carries M1's own compression without the cascodes and tank.
Vhold ch  0 dc {v_cascode}
X15   dh gp sh 0 m1
X16   sh degeneration
X17   dh ch interstage

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* The current into a port is the negative of i(V) of its source.
.options method=gear reltol=1e-4
.control
set num_threads=1
op
let i_cascode = -i(vc1)
let i_out = -i(vo1)
wrdata output_op.txt i_cascode i_out

ac lin 1 2.45G 2.45G
let y_cc = -i(vc1)
let y_oc = -i(vo1)
let y_co = -i(vc2)
let y_oo = -i(vo2)
wrdata trio_y.txt y_cc y_oc y_co y_oo

ac lin 51 2.2G 2.7G
let z_tank = v(t)
wrdata tank_z.txt z_tank

* The tank settles in about 5 ns, and the last 5 periods are read.
foreach step 2m 10m 20m 35m 50m 70m 100m 140m 180m 220m
  alterparam drive = $step
  reset
  tran 5p 7.0408n 0 5p
  let output = v(op) - v(on)
  let cascode = v(cp) - v(cn)
  let drain = -i(vhold)
  linearize output cascode drain
  wrdata tone_{$step}.txt output cascode drain
end
.endc
.end
