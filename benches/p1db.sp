lna p1db bench: input 1 dB compression in the low range

* ============================================================================
* p1db.sp  stepped-power transient, low range
* ============================================================================
.include benches/common.spice
.include benches/source.spice
.param gsel = 0

* ----------------------------------------------------------------------------
* Tone stepped in power
* ----------------------------------------------------------------------------
* From -36 dBm, 2 dB up every 8 ns from 400 ns, once the gate feeds have
* settled, and held at +4 dBm. 4.472 mV of half EMF is -40 dBm available.
.param pstart = -36
.param pstop  = 4
Bamp amp 0 v = 4.472m * pow(10, (min({pstart} + 2 * floor(max(time - 400n, 0) / 8n), {pstop}) + 40) / 20)
Bemf emfp 0 v = v(amp) * sin(2 * pi * 2.45G * time)

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(emfp) v(amp)
tran 10p 576n 0 10p
let output = v(outp) - v(outn)
wrdata p1db.txt output v(emfp) v(amp)
.endc
.end
