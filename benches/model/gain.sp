lna model gain bench: high and low range gain at 2.45 GHz

* ============================================================================
* gain.sp  .ac gain of the IP, transistors or model
* ============================================================================
* ip.spice is written by the model command, for the transistors or for the
* model, so both run this same deck. Gain is v(outp,outn) over half the EMF.
.include ip.spice

Vemf emfp 0 dc 0 ac 1

* The operating point starts with gmin stepping. A plain Newton start can
* find the board's reference diode with no conductance at all, and ngspice
* then warns of a singular matrix, which the runner takes as a failure.
.options noopiter

.control
set num_threads=1
set later = 0
foreach range high low
  if $later = 1
    alterparam gsel = 0
    reset
  end
  set later = 1
  ac lin 1 2.45G 2.45G
  let gain = v(outp, outn) / v(emfp)
  let zin = v(inp, inn) / i(vpinp) / 2
  wrdata gain_{$range}.txt gain zin
end
.endc
.end
