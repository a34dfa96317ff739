lna op bench: supply current and bias from power-up, both ranges

* ============================================================================
* op.sp  operating point from a transient
* ============================================================================
.include benches/common.spice
.include benches/source.spice

Vemf emfp 0 dc 0

* High range after power-up, low range from 400 ns
.param gsel_t1 = 400n

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* A failed operating point silently turns into a transient one, so the bias
* is taken from a transient after the supply ramp, averaged over 20 ns.
.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vsup) v(outp) v(outn) v(vdd) v(xdut.casp) v(xdut.casn) v(xdut.drp) v(xdut.srcp)
+    v(xdut.vbias) v(xdut.vcas) v(xdut.steer) v(xdut.steer_b)
+    @n.xdut.xcore.xm1p.nsg13_lv_nmos[vds] @n.xdut.xcore.xm1p.nsg13_lv_nmos[vdss]
+    @n.xdut.xcore.xm2p.nsg13_lv_nmos[vds] @n.xdut.xcore.xm2p.nsg13_lv_nmos[vdss]
+    @n.xdut.xcore.xm3p.nsg13_lv_nmos[vds] @n.xdut.xcore.xm3p.nsg13_lv_nmos[vdss]
+    @n.xdut.xcore.xm4p.nsg13_lv_nmos[vds] @n.xdut.xcore.xm4p.nsg13_lv_nmos[vdss]
tran 0.1n 600n 0 0.1n

meas tran idd_high avg i(vsup) from=380n to=400n
meas tran idd_low avg i(vsup) from=580n to=600n
meas tran cas_high avg v(xdut.casp) from=380n to=400n
meas tran cas_low avg v(xdut.casp) from=580n to=600n
meas tran casn_high avg v(xdut.casn) from=380n to=400n
meas tran drain_high avg v(xdut.drp) from=380n to=400n
meas tran source_high avg v(xdut.srcp) from=380n to=400n
meas tran out_high avg v(outp) from=380n to=400n
meas tran vbias_high avg v(xdut.vbias) from=380n to=400n
meas tran vcas_high avg v(xdut.vcas) from=380n to=400n
meas tran steer_low avg v(xdut.steer) from=580n to=600n
meas tran steer_b_high avg v(xdut.steer_b) from=380n to=400n

* Headroom, Vds minus Vdsat, of each device that is on
let margin_m1 = @n.xdut.xcore.xm1p.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm1p.nsg13_lv_nmos[vdss]
let margin_m2 = @n.xdut.xcore.xm2p.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm2p.nsg13_lv_nmos[vdss]
let margin_m3 = @n.xdut.xcore.xm3p.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm3p.nsg13_lv_nmos[vdss]
let margin_m4 = @n.xdut.xcore.xm4p.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm4p.nsg13_lv_nmos[vdss]
meas tran m1_high avg margin_m1 from=380n to=400n
meas tran m1_low avg margin_m1 from=580n to=600n
meas tran m2_high avg margin_m2 from=380n to=400n
meas tran m3_low avg margin_m3 from=580n to=600n
meas tran m4_high avg margin_m4 from=380n to=400n

let idd_ma = -idd_high * 1000
let idd_low_ma = -idd_low * 1000
let cas_shift_mv = (cas_high - cas_low) * 1000
let cas_split_mv = (cas_high - casn_high) * 1000
let vds_m1_v = drain_high - source_high
let vds_m2_v = out_high - cas_high
let vcas_v = vcas_high
let vbias_v = vbias_high
let steer_gap_mv = (vcas_high - steer_b_high) * 1000
let headroom_v = min(min(m1_high, m1_low), min(min(m2_high, m3_low), m4_high))
echo "idd_ma = $&idd_ma mA"
echo "idd_low_ma = $&idd_low_ma mA"
echo "cas_high_v = $&cas_high V"
echo "cas_low_v = $&cas_low V"
echo "cas_shift_mv = $&cas_shift_mv mV"
echo "cas_split_mv = $&cas_split_mv mV"
echo "vds_m1_v = $&vds_m1_v V"
echo "vds_m2_v = $&vds_m2_v V"
echo "vbias_v = $&vbias_v V"
echo "vcas_v = $&vcas_v V"
echo "steer_gap_mv = $&steer_gap_mv mV"
echo "margin_m1_v = $&m1_high V"
echo "margin_m2_v = $&m2_high V"
echo "margin_m3_v = $&m3_low V"
echo "margin_m4_v = $&m4_high V"
echo "headroom_v = $&headroom_v V"
.endc
.end
