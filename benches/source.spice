* ============================================================================
* source.spice  100 ohm differential source for all but the sp bench
* ============================================================================
* The source resistors are noiseless, and the noise figure adds their 290 K
* term in the measurement. Eemfn makes the negative half of the EMF, so
* Vemf is half the differential EMF and the gain is v(outp,outn)/v(emfp).
Rsrcp  emfp rfp 50 noisy=0
Rsrcn  emfn rfn 50 noisy=0
Eemfn  emfn 0   emfp 0 -1
