lna bias_settle bench: supply current and bias nets from power-up

* ============================================================================
* bias_settle.sp  settling of the bias after the supply ramp
* ============================================================================
.include benches/common.spice
.include benches/source.spice

Vemf emfp 0 dc 0

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* The final level is taken 2 us after the ramp, twice settle_time, so a
* slow tail at any corner still shows.
.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vsup) v(xdut.vbias) v(xdut.vcas)
tran 1n 3u 0 2n
wrdata bias_settle.txt i(vsup) v(xdut.vbias) v(xdut.vcas)
.endc
.end
