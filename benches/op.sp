lna op bench: supply current and bias from power-up, both ranges

* ============================================================================
* op.sp  operating point from a transient
* ============================================================================
.include benches/common.spice
.include benches/source.spice

Vemf emfp 0 dc 0

* High range after power-up, low range from 1.5 us. Each range is read in
* two windows, 200 ns apart, at the end of its time (high_early and high,
* low_early and low). Their agreement shows the bias has settled.
.param gsel_t1 = 1.5u
.csparam range_step = {gsel_t1}

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* A failed operating point silently turns into a transient one, so the bias
* is taken from a transient after the supply ramp, averaged over 20 ns.
.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vsup) i(viref) v(outp) v(outn) v(vdd) v(xdut.casp) v(xdut.casn) v(xdut.drp) v(xdut.srcp)
+    v(xdut.vbias) v(xdut.vcas) v(xdut.steer) v(xdut.steer_b) v(xdut.xbias.cr)
+    v(xdut.xbias.replica_source)
+    @n.xdut.xcore.xm1p.nsg13_lv_nmos[ids] @n.xdut.xbias.xmbr.nsg13_lv_nmos[ids]
+    @n.xdut.xcore.xm1p.nsg13_lv_nmos[vds] @n.xdut.xcore.xm1p.nsg13_lv_nmos[vdss]
+    @n.xdut.xcore.xm2p.nsg13_lv_nmos[vds] @n.xdut.xcore.xm2p.nsg13_lv_nmos[vdss]
+    @n.xdut.xcore.xm3p.nsg13_lv_nmos[vds] @n.xdut.xcore.xm3p.nsg13_lv_nmos[vdss]
+    @n.xdut.xcore.xm4p.nsg13_lv_nmos[vds] @n.xdut.xcore.xm4p.nsg13_lv_nmos[vdss]
tran 0.2n 3u 0 0.2n

* The IP's supply current counts the reference it draws at iref.
let supply_current = -i(vsup) + i(viref)
wrdata op.txt supply_current
wrdata range_step.txt range_step

* Reading windows
set high_early = ( 1.28u 1.30u )
set high       = ( 1.48u 1.50u )
set low_early  = ( 2.78u 2.80u )
set low        = ( 2.98u 3.00u )

meas tran idd_high_early avg supply_current from=$high_early[1] to=$high_early[2]
meas tran idd_high avg supply_current from=$high[1] to=$high[2]
meas tran idd_low_early avg supply_current from=$low_early[1] to=$low_early[2]
meas tran idd_low avg supply_current from=$low[1] to=$low[2]
meas tran cas_high avg v(xdut.casp) from=$high[1] to=$high[2]
meas tran cas_low avg v(xdut.casp) from=$low[1] to=$low[2]
meas tran casn_high avg v(xdut.casn) from=$high[1] to=$high[2]
meas tran drain_high avg v(xdut.drp) from=$high[1] to=$high[2]
meas tran source_high avg v(xdut.srcp) from=$high[1] to=$high[2]
meas tran out_high avg v(outp) from=$high[1] to=$high[2]
meas tran vbias_high avg v(xdut.vbias) from=$high[1] to=$high[2]
meas tran vcas_high avg v(xdut.vcas) from=$high[1] to=$high[2]
meas tran steer_low avg v(xdut.steer) from=$low[1] to=$low[2]
meas tran steer_b_high avg v(xdut.steer_b) from=$high[1] to=$high[2]
meas tran replica_drain avg v(xdut.xbias.cr) from=$high[1] to=$high[2]
meas tran replica_source avg v(xdut.xbias.replica_source) from=$high[1] to=$high[2]
meas tran core_side avg @n.xdut.xcore.xm1p.nsg13_lv_nmos[ids] from=$high[1] to=$high[2]
meas tran replica avg @n.xdut.xbias.xmbr.nsg13_lv_nmos[ids] from=$high[1] to=$high[2]
meas tran reference avg i(viref) from=$high[1] to=$high[2]

* Headroom, Vds minus Vdsat of each device that is on
let margin_m1 = @n.xdut.xcore.xm1p.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm1p.nsg13_lv_nmos[vdss]
let margin_m2 = @n.xdut.xcore.xm2p.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm2p.nsg13_lv_nmos[vdss]
let margin_m3 = @n.xdut.xcore.xm3p.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm3p.nsg13_lv_nmos[vdss]
let margin_m4 = @n.xdut.xcore.xm4p.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm4p.nsg13_lv_nmos[vdss]
meas tran m1_high avg margin_m1 from=$high[1] to=$high[2]
meas tran m1_low avg margin_m1 from=$low[1] to=$low[2]
meas tran m2_high avg margin_m2 from=$high[1] to=$high[2]
meas tran m3_low avg margin_m3 from=$low[1] to=$low[2]
meas tran m4_high avg margin_m4 from=$high[1] to=$high[2]

let idd_ma = idd_high * 1000
let idd_early_ma = idd_high_early * 1000
let idd_low_ma = idd_low * 1000
let idd_low_early_ma = idd_low_early * 1000
let idd_drift_pct = 100 * max(abs(idd_high / idd_high_early - 1), abs(idd_low / idd_low_early - 1))
let core_side_ma = core_side * 1000
let replica_ua = replica * 1e6
let replica_ratio = core_side / replica
let reference_ua = reference * 1e6
let replica_drain_mv = (replica_drain - drain_high) * 1000
let cas_shift_mv = (cas_high - cas_low) * 1000
let cas_split_mv = (cas_high - casn_high) * 1000
let vds_m1_v = drain_high - source_high
let vds_replica_v = replica_drain - replica_source
let vds_m2_v = out_high - cas_high
let vcas_v = vcas_high
let vbias_v = vbias_high
let steer_gap_mv = (vcas_high - steer_b_high) * 1000
let headroom_v = min(min(m1_high, m1_low), min(min(m2_high, m3_low), m4_high))
echo "idd_ma = $&idd_ma mA"
echo "idd_early_ma = $&idd_early_ma mA"
echo "idd_low_ma = $&idd_low_ma mA"
echo "idd_low_early_ma = $&idd_low_early_ma mA"
echo "idd_drift_pct = $&idd_drift_pct %"
echo "core_side_ma = $&core_side_ma mA"
echo "replica_ua = $&replica_ua uA"
echo "replica_ratio = $&replica_ratio"
echo "reference_ua = $&reference_ua uA"
echo "replica_drain_mv = $&replica_drain_mv mV"
echo "cas_high_v = $&cas_high V"
echo "cas_low_v = $&cas_low V"
echo "cas_shift_mv = $&cas_shift_mv mV"
echo "cas_split_mv = $&cas_split_mv mV"
echo "vds_m1_v = $&vds_m1_v V"
echo "vds_replica_v = $&vds_replica_v V"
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
