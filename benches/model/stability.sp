lna model stability bench: common-mode input impedance and tone gain after power-up

* ============================================================================
* stability.sp  out-of-band common mode and transient gain of the model
* ============================================================================
* ip.spice is written by the model command and puts the model IP into the
* board surroundings. Icmp and Icmn inject the same current into both input
* pins, and the board's own share is read from the pin probes, so the
* impedance is that of the IP alone.
.include ip.spice

Vemf emfp 0 dc 0 ac 1 sin(0 4.472m 2.45G {settle_time})
Icmp 0 inp dc 0 ac 0
Icmn 0 inn dc 0 ac 0

.options noopiter
* With reltol at 1e-4 the tone read 0.06 to 0.14 dB above the .ac gain
* from the time step alone; at 1e-5 that is below 0.02 dB.
.options method=gear reltol=1e-5 trtol=1

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* The tone is -40 dBm of available power, as in the function bench, and runs
* 16 ns from settle_time; the last 8 ns are read. Steps near the tone's
* start come closer than wrdata prints, so the record is linearized.
.control
set num_threads=1
save v(outp) v(outn) v(emfp) v(inp) v(inn) vpinp#branch vpinn#branch
let stop = settle + 16n
let first = settle - 1n
set later = 0
foreach range high low
  if $later = 1
    alterparam gsel = 0
    reset
  end
  set later = 1
  ac lin 1 2.45G 2.45G
  let gain = v(outp, outn) / v(emfp)
  wrdata ac_{$range}.txt gain

  alter vemf acmag = 0
  alter icmp acmag = 1
  alter icmn acmag = 1
  ac dec 50 1G 100G
  let zcm = (v(inp) + v(inn)) / 2 / (2 + i(vpinp) + i(vpinn))
  wrdata zcm_{$range}.txt zcm
  alter vemf acmag = 1
  alter icmp acmag = 0
  alter icmn acmag = 0

  tran 10p $&stop $&first 1n
  let output = v(outp) - v(outn)
  linearize output v(emfp)
  wrdata tone_{$range}.txt output v(emfp)
  destroy all
end
.endc
.end
