matched 6 dB differential pad through the noise bench's source

* ============================================================================
* pad_noise.sp  resistive pad with a known noise figure
* ============================================================================
* Each half is a 50 ohm T pad of voltage loss 2. The load is noiseless, as
* a noise figure counts the two-port alone.
.include SOURCE
.temp TEMPERATURE

Vemf emfp 0 dc 0 ac 1

Rap rfp  midp 16.6667
Rbp midp 0    66.6667
Rcp midp outp 16.6667
Ran rfn  midn 16.6667
Rbn midn 0    66.6667
Rcn midn outn 16.6667

Rlp outp 0 50 noisy=0
Rln outn 0 50 noisy=0

.control
set num_threads=1
noise v(outp,outn) Vemf lin 1 2.45e9 2.45e9 1
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
