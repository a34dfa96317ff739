lna function bench: whole circuit from power-up with a -40 dBm tone

* ============================================================================
* function.sp  high-range gain from a transient
* ============================================================================
.include benches/common.spice
.include benches/source.spice

* ----------------------------------------------------------------------------
* Tone of -40 dBm available power
* ----------------------------------------------------------------------------
* Vemf is half the differential EMF: 4.472 mV peak gives 8.944 mV across
* the 100 ohm source.
Vemf emfp 0 dc 0 sin(0 4.472m 2.45G)

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(emfp)
tran 10p 400n 0 10p
let output = v(outp) - v(outn)
wrdata function.txt output v(emfp)
.endc
.end
