lna model joined bench: operating point of the whole circuit in both ranges

* ============================================================================
* joined.sp  bias of the block runs, from the real bias circuit
* ============================================================================
* ip.spice is written by the model command and puts the IP on transistors
* into the board surroundings.
.include ip.spice

Vemf emfp 0 dc 0

* The operating point starts with gmin stepping. A plain Newton start can
* find the board's reference diode with no conductance at all, and ngspice
* then warns of a singular matrix, which the runner takes as a failure.
.options noopiter

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.control
set num_threads=1
set later = 0
foreach range high low
  if $later = 1
    alterparam gsel = 0
    reset
  end
  set later = 1
  op
  let idd = -i(vsup)
  wrdata op_{$range}.txt v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.srcp) v(xdut.srcn) v(xdut.drp) v(xdut.drn) v(xdut.casp) v(xdut.casn) v(outp) v(outn) v(xdut.vcas) v(xdut.steer) v(xdut.steer_b) v(vdd) v(iref) idd
end
.endc
.end
