* ============================================================================
* board.spice  source side, supply, reference and mixer load of the IP
* ============================================================================

* Nodes rfp and rfn are the board side of the off-chip Lg. Each bench drives
* them from its own source or port.

.param lg           = 9.85n
.param lg_tolerance = 1
.param cpad         = 90f
.param ramp_time    = 20n
.param gsel         = 1
.param gsel_t1      = 1
.param gsel_t2      = 2

* ----------------------------------------------------------------------------
* Readings after power-up
* ----------------------------------------------------------------------------
* Every tone, edge or kick starts at settle_time, once the supply current
* is within 1% of its final value at every corner (op bench, powerup_ns). The
* transient benches cap the step at 1 ns, which only the power-up reaches.
* They set trtol=1, because with the default the tone got steps near 15 ps
* and the low-range gain read 0.7 dB low.
.param settle_time = 1u
.csparam settle    = {settle_time}

* Single-range benches write gsel_level to range.txt, so each figure is
* named for the range that was run.
.csparam gsel_level = {gsel}

* ----------------------------------------------------------------------------
* Input match, off-chip Lg, bondwire and pad
* ----------------------------------------------------------------------------
* The part's tolerance scales both sides together, so lg stays the one
* nominal value to retune.
XLgp   rfp  bwp  vss  ind_q l={lg*lg_tolerance} q=30
XLgn   rfn  bwn  vss  ind_q l={lg*lg_tolerance} q=30
Lbwp   bwp  bwp1 1n
Rbwp   bwp1 padp 0.2
Lbwn   bwn  bwn1 1n
Rbwn   bwn1 padn 0.2
XPadp  padp vdd  vss  rf_pad metal={cpad}
XPadn  padn vdd  vss  rf_pad metal={cpad}

* Zero-volt probes give the current into the IP's own input pins.
Vpinp  padp inp  0
Vpinn  padn inn  0

* ----------------------------------------------------------------------------
* Device under test and mixer load
* ----------------------------------------------------------------------------
XDut   inp inn outp outn gsel iref vdd vss lna
XMix   outp outn vss mixer_load

* ----------------------------------------------------------------------------
* Supply through the bondwire
* ----------------------------------------------------------------------------
* The supply ramp starts at tsupply and the reference supply at treference,
* so a bench can power the two in either order.
.param tsupply      = 0
.param tsupply_ramp = {ramp_time}
.param treference   = 0
.param vreference   = 1.2

Vsup   vdd_board 0 dc {vdd} pwl({tsupply} 0 {tsupply+tsupply_ramp} {vdd})
Lsup   vdd_board vdd_bond 1n
Rsup   vdd_bond  vdd      0.2
Vvss   vss 0 0

* ----------------------------------------------------------------------------
* Reference current
* ----------------------------------------------------------------------------
* A PMOS mirror on its own 1.2 V supply, so iref can rise no higher than
* that supply however the IP loads it. The 100 uA setting current starts one
* ramp after the reference supply, which it could not otherwise follow.
* Viref reads the current that the IP draws at iref.
Vrefsup  ref_supply 0 dc {vreference}
+        pwl({treference} 0 {treference+ramp_time} {vreference})
Iset     ref_diode 0 dc 100u
+        pwl({treference+ramp_time} 0 {treference+2*ramp_time} 100u)
XMref    ref_diode ref_diode ref_supply ref_supply sg13_lv_pmos w=40u l=1u ng=4 m=1
XMout    ref_out   ref_diode ref_supply ref_supply sg13_lv_pmos w=40u l=1u ng=4 m=1
Viref    ref_out   iref      0

* ----------------------------------------------------------------------------
* Gain select, 1 kohm source with 100 ps edges
* ----------------------------------------------------------------------------
* gsel holds its level unless gsel_t1 and gsel_t2 fall inside the run. At
* each of them it steps to the other level.
Vgsel  gsel_drv 0 dc {gsel*vdd}
+      pwl(0 0 {ramp_time} {gsel*vdd} {gsel_t1} {gsel*vdd} {gsel_t1+100p} {(1-gsel)*vdd}
+          {gsel_t2} {(1-gsel)*vdd} {gsel_t2+100p} {gsel*vdd})
Rgsel  gsel_drv gsel 1k
