lna gsel bench: gain settling after both gain-select edges

* ============================================================================
* gsel.sp  settling of the gain after gsel edges
* ============================================================================
.include benches/common.spice
.include benches/source.spice

* ----------------------------------------------------------------------------
* Tone and gsel edges
* ----------------------------------------------------------------------------
* The M1 gate feeds settle with a time constant near 70 ns, so the first
* edge waits 400 ns. Low range from 400 ns, high again from 500 ns.
Vemf emfp 0 dc 0 sin(0 4.472m 2.45G)
.param gsel_t1 = 400n
.param gsel_t2 = 500n

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(gsel_drv) v(xdut.steer) v(xdut.steer_b) v(xdut.vcas) v(xdut.casp)
tran 10p 600n 0 10p
let output = v(outp) - v(outn)
wrdata gsel.txt output v(gsel_drv)

* Residuals beside the settling time
meas tran vcas_final avg v(xdut.vcas) from=580n to=600n
meas tran vcas_min_low min v(xdut.vcas) from=400n to=500n
meas tran vcas_min_high min v(xdut.vcas) from=500n to=600n
meas tran cas_low avg v(xdut.casp) from=480n to=500n
meas tran cas_high avg v(xdut.casp) from=580n to=600n
meas tran steer_low avg v(xdut.steer) from=480n to=500n
meas tran steer_b_high avg v(xdut.steer_b) from=580n to=600n
meas tran steer_at_10ns find v(xdut.steer) at=410n
meas tran steer_b_at_10ns find v(xdut.steer_b) at=510n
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
