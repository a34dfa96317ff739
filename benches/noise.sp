lna noise bench: noise figure at 2.45 GHz in the range set by gsel

* ============================================================================
* noise.sp  noise figure bench
* ============================================================================
.include benches/common.spice
.include benches/source.spice

Vemf emfp 0 dc 0 ac 1

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* KLU breaks .noise, so the sparse solver is kept.
.options sparse
.control
set num_threads=1
wrdata range.txt gsel_level
noise v(outp, outn) Vemf lin 1 2.45G 2.45G 1
setplot noise1
wrdata noise.txt inoise_spectrum

* Output noise of each device at 2.45 GHz, in V/sqrt(Hz)
print all > noise_devices.txt

* Band sweep for the noise figure plot
* The point run leaves noise1, so the sweep's densities are noise2 and its
* integrated noise noise3. The post step checks the sweep against the point.
noise v(outp, outn) Vemf lin 31 2.30G 2.60G
setplot noise2
wrdata noise_sweep.txt inoise_spectrum
.endc
.end
