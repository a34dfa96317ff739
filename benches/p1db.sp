lna p1db bench: input 1 dB compression in the low range

* ============================================================================
* p1db.sp  stepped-power transient, low range unless gsel is set
* ============================================================================
.include benches/common.spice
.include benches/source.spice
.param gsel = 0

* ----------------------------------------------------------------------------
* Tone stepped in power
* ----------------------------------------------------------------------------
* The tone starts at settle_time at -36 dBm and steps 2 dB up every 8 ns
* from 16 ns later, held at +4 dBm. The first step is longer, so the tank
* has filled before the first reading. 4.472 mV of half EMF is -40 dBm
* available.
.param power_start = -36
.param power_stop  = 4
Bamp amp 0 v = 4.472m * pow(10, (min({power_start} + 2 * floor(max(time - {settle_time} - 16n, 0) / 8n), {power_stop}) + 40) / 20)
Bemf emfp 0 v = v(amp) * sin(2 * pi * 2.45G * (time - {settle_time})) * (time >= {settle_time})

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.options method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
save v(outp) v(outn) v(emfp) v(amp)
let stop = settle + 192n
tran 10p $&stop 0 1n
let output = v(outp) - v(outn)
wrdata p1db.txt output v(emfp) v(amp)
wrdata range.txt gsel_level
.endc
.end
