lna function bench: whole circuit from power-up with a -40 dBm tone

* ============================================================================
* function.sp  gain of the range set by gsel, from a transient
* ============================================================================
.include benches/common.spice
.include benches/source.spice

* ----------------------------------------------------------------------------
* Tone of -40 dBm available power from settle_time
* ----------------------------------------------------------------------------
* Vemf is half the differential EMF: 4.472 mV peak gives 8.944 mV across
* the 100 ohm source.
Vemf emfp 0 dc 0 sin(0 4.472m 2.45G {settle_time})

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.options method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
save v(outp) v(outn) v(emfp)
let stop = settle + 60n
tran 10p $&stop 0 1n
let output = v(outp) - v(outn)
wrdata function.txt output v(emfp)
wrdata range.txt gsel_level
.endc
.end
