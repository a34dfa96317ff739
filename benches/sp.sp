lna sp bench: Sdd, gain, step and stability in both ranges

* ============================================================================
* sp.sp  S-parameter and gain bench
* ============================================================================
.include benches/common.spice

* ----------------------------------------------------------------------------
* Ports in the order rfp, rfn, outp, outn
* ----------------------------------------------------------------------------
Vport1 rfp   0 dc 0 ac 0 portnum 1 z0 50
Vport2 rfn   0 dc 0 ac 0 portnum 2 z0 50
Vport3 outpc 0 dc 0 ac 0 portnum 3 z0 50
Vport4 outnc 0 dc 0 ac 0 portnum 4 z0 50
Cblkp  outp outpc 1u
Cblkn  outn outnc 1u

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* The .ac run drives the input ports with a 1 V differential EMF, so half
* the EMF is 0.5 V. The output ports are lifted off by shrinking their
* blocking capacitors, so only the mixer load stays on the outputs.
.control
set num_threads=1
set later = 0
foreach range high low
  if $later = 1
    alterparam gsel = 0
    reset
  end
  set later = 1

  alter cblkp c = 1u
  alter cblkn c = 1u
  alter @vport1[acmag] = 0
  alter @vport2[acmag] = 0
  sp lin 991 0.1G 10G 0
  wrdata sp_{$range}.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

  alter cblkp c = 1e-21
  alter cblkn c = 1e-21
  alter @vport1[acmag] = 0.5
  alter @vport2[acmag] = 0.5
  alter @vport2[acphase] = 180
  ac lin 11 2.40G 2.50G
  let gain = v(outp, outn) / 0.5
  let gain_p = v(outp) / 0.5
  let gain_n = v(outn) / 0.5
  let zin = v(inp, inn) / i(vpinp) / 2
  wrdata ac_{$range}.txt gain gain_p gain_n zin
end
.endc
.end
