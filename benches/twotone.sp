lna twotone bench: two tones at 2.45 and 2.46 GHz, one level, one range

* ============================================================================
* twotone.sp  two-tone transient for third-order intercept
* ============================================================================
* twotone_ip.spice carries the IP and its surroundings, and
* twotone_level.spice the level and range of this run. Both are written by
* the command beside this deck, the level file last, so that its gsel
* replaces the default of the board.
.include twotone_ip.spice
.include twotone_level.spice

* ----------------------------------------------------------------------------
* Two tones of equal available power from settle_time
* ----------------------------------------------------------------------------
* Each tone of half EMF a gives (2a)^2/(8*100 ohm) of available power.
.param tone_amplitude = {sqrt(0.2 * pow(10, level_dbm / 10))}
Vtone1 emfp tone2 dc 0 sin(0 {tone_amplitude} 2.45G {settle_time})
Vtone2 tone2 0    dc 0 sin(0 {tone_amplitude} 2.46G {settle_time})

* ----------------------------------------------------------------------------
* Window
* ----------------------------------------------------------------------------
* The window is one period of the 10 MHz spacing, after the tank and the
* input match have filled. The step is held at max_step through the whole
* run, because a step that varies with the waveform makes products of its
* own: at -40 dBm a tone the step control of trtol=1 read IM3 34 dB high. At
* 5 ps IM3 read 0.9 dB below the 2.5 ps run and the floor sat 21 dB under it.
.param lead_time    = 20n
.param window       = 100n
.param max_step     = 2.5p
.csparam start      = {settle_time + lead_time}
.csparam length     = {window}
.csparam step       = {max_step}

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.options method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
save v(outp) v(outn) v(emfp)
let stop = start + length
let first = start - 1n
tran $&step $&stop $&first $&step
let output = v(outp) - v(outn)
wrdata twotone.txt output v(emfp)
wrdata twotone_window.txt start length
wrdata range.txt gsel_level
.endc
.end
