lna bias-loop bench: loop gain of the replica and level-shift loops

* ============================================================================
* bias_loops.sp  Tian probe loop gain of the bias block
* ============================================================================
* make netlist writes both copies, each with one loop broken by its probe.
.include build/netlist/lna_bias_loop_replica.spice
.include build/netlist/lna_bias_loop_level_shift.spice

.param vreference = 1.2
.param loop_voltage_replica     = 0
.param loop_current_replica     = 0
.param loop_voltage_level_shift = 0
.param loop_current_level_shift = 0

* ----------------------------------------------------------------------------
* Surroundings of one copy
* ----------------------------------------------------------------------------
* DC bias as in the common bench surroundings, high range. At the loop
* frequencies the input network is 50 ohm per side.
.subckt loop_fixture inp inn outp outn gsel iref vdd
Vsup     vdd_board 0 dc {vdd}
Lsup     vdd_board vdd_bond 1n
Rsup     vdd_bond  vdd      0.2
Vrefsup  ref_supply 0 dc {vreference}
Iset     ref_diode 0 dc 100u
XMref    ref_diode ref_diode ref_supply ref_supply sg13_lv_pmos w=40u l=1u ng=4 m=1
XMout    iref      ref_diode ref_supply ref_supply sg13_lv_pmos w=40u l=1u ng=4 m=1
Vgsel    gsel_drv 0 dc {vdd}
Rgsel    gsel_drv gsel 1k
Rinp     inp 0 50
Rinn     inn 0 50
XMix     outp outn 0 mixer_load
.ends loop_fixture

* ----------------------------------------------------------------------------
* Copies under test
* ----------------------------------------------------------------------------
XReplica  r_inp r_inn r_outp r_outn r_gsel r_iref r_vdd 0 lna_loop_replica
XFixtureR r_inp r_inn r_outp r_outn r_gsel r_iref r_vdd loop_fixture
XLevel    l_inp l_inn l_outp l_outn l_gsel l_iref l_vdd 0 lna_loop_level_shift
XFixtureL l_inp l_inn l_outp l_outn l_gsel l_iref l_vdd loop_fixture

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* Voltage injection, then current injection, into both copies at once.
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(xreplica.xbias.cr) v(xreplica.xbias.cr_loop) i(v.xreplica.xbias.vloop_replica)
+    v(xlevel.xbias.a) v(xlevel.xbias.a_loop) i(v.xlevel.xbias.vloop_level_shift)
+    v(xreplica.vcas) v(xlevel.vcas)

alterparam loop_voltage_replica = 1
alterparam loop_voltage_level_shift = 1
reset
ac dec 40 1k 10G
wrdata loop_voltage.txt v(xreplica.xbias.cr) v(xreplica.xbias.cr_loop) v(xlevel.xbias.a) v(xlevel.xbias.a_loop)

alterparam loop_voltage_replica = 0
alterparam loop_voltage_level_shift = 0
alterparam loop_current_replica = 1
alterparam loop_current_level_shift = 1
reset
ac dec 40 1k 10G
wrdata loop_current.txt i(v.xreplica.xbias.vloop_replica) i(v.xlevel.xbias.vloop_level_shift)

op
let vcas_replica_v = v(xreplica.vcas)
let vcas_level_shift_v = v(xlevel.vcas)
echo "vcas_replica_copy_v = $&vcas_replica_v V"
echo "vcas_level_shift_copy_v = $&vcas_level_shift_v V"
.endc
.end
