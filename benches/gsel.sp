lna gsel bench: gain settling after both gain-select edges

* ============================================================================
* gsel.sp  settling of the gain after gsel edges
* ============================================================================
.include benches/common.spice
.include benches/source.spice

* ----------------------------------------------------------------------------
* Tone and gsel edges
* ----------------------------------------------------------------------------
* Low range from settle_time, high again 100 ns later.
Vemf emfp 0 dc 0 sin(0 4.472m 2.45G {settle_time - 20n})
.param gsel_t1 = {settle_time}
.param gsel_t2 = {settle_time + 100n}

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.options method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
save v(outp) v(outn) v(gsel_drv) v(xdut.steer) v(xdut.steer_b) v(xdut.vcas) v(xdut.casp)
let stop = settle + 200n
tran 10p $&stop 0 1n
let output = v(outp) - v(outn)
wrdata gsel.txt output v(gsel_drv)

* Residuals beside the settling time
let low_start  = settle
let low_end    = settle + 100n
let high_end   = settle + 200n
let low_tail   = settle + 80n
let high_tail  = settle + 180n
let low_10ns   = settle + 10n
let high_10ns  = settle + 110n
meas tran vcas_final avg v(xdut.vcas) from=$&high_tail to=$&high_end
meas tran vcas_min_low min v(xdut.vcas) from=$&low_start to=$&low_end
meas tran vcas_min_high min v(xdut.vcas) from=$&low_end to=$&high_end
meas tran cas_low avg v(xdut.casp) from=$&low_tail to=$&low_end
meas tran cas_high avg v(xdut.casp) from=$&high_tail to=$&high_end
meas tran steer_low avg v(xdut.steer) from=$&low_tail to=$&low_end
meas tran steer_b_high avg v(xdut.steer_b) from=$&high_tail to=$&high_end
meas tran steer_at_10ns find v(xdut.steer) at=$&low_10ns
meas tran steer_b_at_10ns find v(xdut.steer_b) at=$&high_10ns
let vcas_dip_mv = (vcas_final - min(vcas_min_low, vcas_min_high)) * 1000
let cas_step_mv = (cas_high - cas_low) * 1000
let steer_residual_mv = (steer_low - steer_at_10ns) * 1000
let steer_b_residual_mv = (steer_b_high - steer_b_at_10ns) * 1000
echo "vcas_dip_mv = $&vcas_dip_mv mV"
echo "cas_step_mv = $&cas_step_mv mV"
echo "steer_residual_mv = $&steer_residual_mv mV"
echo "steer_b_residual_mv = $&steer_b_residual_mv mV"
.endc
.end
