lna overload bench: gain recovery after a +10 dBm burst, high range

* ============================================================================
* overload.sp  recovery of the gain after an input overload
* ============================================================================
.include benches/common.spice
.include benches/source.spice
.param gsel = 1

* ----------------------------------------------------------------------------
* Probe tone and burst
* ----------------------------------------------------------------------------
* A -40 dBm probe (4.472 mV of half EMF) runs from settle_time. The burst
* raises the same tone to +10 dBm (1.414 V) for 50 ns, from 40 ns later,
* with 1 ns ramps.
.param burst_start = {settle_time + 40n}
.param burst_end   = {settle_time + 90n}
Venvelope level 0 dc 4.472m pwl(0 4.472m {burst_start} 4.472m {burst_start + 1n} 1.414
+                                {burst_end - 1n} 1.414 {burst_end} 4.472m)
Bemf emfp 0 v = v(level) * sin(2 * pi * 2.45G * (time - {settle_time})) * (time >= {settle_time})

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.options method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
save v(outp) v(outn) v(emfp) v(level)
let stop = settle + 490n
tran 10p $&stop 0 1n
let output = v(outp) - v(outn)
wrdata overload.txt output v(emfp) v(level)
wrdata range.txt gsel_level
.endc
.end
