.. ===========================================================================
.. extraction.rst  drawn core, its sign-off netlist and parasitics
.. ===========================================================================

Drawn core and extraction
=========================

1. Layout
---------

The core (lna_core) is drawn by layout/lna_core.py from the PDK's PCells
nmos, cmim, rppd and ptap1, and ``make core`` writes build/gds/lna_core.gds
in about 2 s. It measures 126.2 x 112.7 um (14224 um2 as signoff reports).
Ld, Lis, Ls and Lg stay outside as lumped models, so drp, drn, casp, casn,
srcp, srcn, outp and outn are ports on Metal2 at the core edge. The inputs
inp and inn are labelled on the Metal5 plates of Cin, and vbias on the
Metal2 line that joins the feeds at the bottom edge.

.. image:: lna_core_layout.png

The rows are placed from bottom to top as the table shows. D is a dummy
whose gate, source and drain are tied to vss.

======================  ==========================================================
Row                     Contents, left to right
======================  ==========================================================
Input                   Cin P (40 x 40 um), RFP, RFN, Cin N
Gate lines              gp and gn on Metal2, 2 um apart
M1                      D, M1P 18, M1N 18, M1N 18, M1P 18, D (fingers of 4.44 um)
Neutralisation          Cn P left of the axis, Cn N right of it
Cascode gate lines      steer, steer_b and vcas on Metal2
Cascodes                D, M3P, M4P, M2P, M4P, M3P, M3N, M4N, M2N, M4N, M3N, D
Tank                    Ctank P and Ctank N at the top corners
======================  ==========================================================

Every M1 finger is contacted at both ends. The M1 gate straps are joined by
a Metal1 link at the outer edge of each M1P segment and on the axis between
the M1N segments. The cascodes use 4 um unit fingers at L = 0.26 um, so
M2:M3:M4 is exactly 1:3:3, and the halves of the cascode row, the tank and
Cn are mirror images. The two Cn routes have the same Metal3 and Metal4
shapes, mirrored, and differ only in the landing via, because drn and drp
lie in adjacent Metal2 bands. Cin faces the input with its Metal5 plate.
Substrate ties (ptap1 rows) run below the M1 row and above the cascode row.

The M1 row carries four Metal2 bands over the actives, in the order srcp,
drn, drp, srcn from the bottom. With the sources outside, no source band
runs beside its own half's drain band past the row, and each band is as
long as its partner on the other half. The gn line runs 14 um past its Cin
stack, because the outer M1P segments see more fringe to the dummies, and
the extra length brings gn level with gp.

2. Checks
---------

``signoff run signoff/lna_core.toml --only drc,lvs,pex`` gives zero DRC
errors in the PDK's deck, an LVS match (netgen: 32 devices and 18 nets on
both sides), and a pex pass with 390.2 fF of wiring. The planted layout fault
(tests/faults/cn_own_drain.patch) lands Cn P on drp, and on a scratch copy
LVS then fails with a MIM bottom plate moved from drn to drp.

3. Sign-off netlist
-------------------

``signoff extract`` gives each MOS finger as a device of its own with
pre_layout = 0 and keeps rfmode = 1 on M1. The PDK's RF model reads both.
With pre_layout = 0 the overlap length lov falls from 29.4 to 20.4 nm and the
outer fringe cfrw of an RF device drops to 1e-18 F/ng. Magic extracts the
poly-to-Metal1 fringe of the device (about 2.6 fF from gp to drp and 4.7 fF
from gp to srcp, strap wiring included), but nothing under the gate edge, so
it cannot stand in for the 9 nm of overlap. The PSP gate resistance holds
the offset rgo = 40 ohm once per device, so a device split into 36 fingers
carries it 36 times in parallel.

The four forms of one M1 (M1P of the drawn core, 159.84/0.13 um) were
compared at 2.45 GHz, with drain and source AC-grounded at the schematic's
operating point at typ (gate 0.598 V, drain 0.393 V, source 4.8 mV, 3.26 mA).
The drawn forms carry Magic's capacitance between gp, drp and srcp only.
The figures come from benches/m1_y.sp, run by ``make m1y``, and are listed
in the table below.

========================================  =========  ============  =========  =========
Form of M1                                Cgg (fF)   Re Y11 (mS)   Y21 (mS)   Cgd (fF)
========================================  =========  ============  =========  =========
Schematic, ng = 36, pre_layout = 1        197.2      0.389         34.0       73.6
signoff extract, 36 fingers, pre = 0      185.5      0.020         34.2       54.4
Merged, ng = 36, pre_layout = 0           136.9      0.166         34.1       53.9
Merged, ng = 36, pre_layout = 1           204.5      0.389         34.0       76.2
========================================  =========  ============  =========  =========

The sign-off netlist is the last form. layout/extracted.py merges Magic's
fingers back into one device for each schematic transistor (its name, ng,
rfmode and the summed junction areas) with pre_layout = 1, and keeps every
capacitor, MIM and resistor of Magic's extraction. It matches the schematic
exactly except for Magic's 7.3 fF at the M1 terminals, of which only the
model's pre_layout fringe (about 0.2 fF a side) is counted twice. The
finger split drops 95% of Re Y11, which is the gate resistance, and
pre_layout = 0 drops 60 fF of gate capacitance. The whole circuit shows
both in the sp and noise benches at typ.

====================================  ===========  ===========  =========
lna_core netlist                      Sdd11 (dB)   Gain (dB)    NF (dB)
====================================  ===========  ===========  =========
Merged, pre_layout = 1 (sign-off)     -17.8        26.24        2.00
signoff extract, per finger           -12.5        27.98        1.06
Merged, pre_layout = 0                -8.3         28.14        1.77
====================================  ===========  ===========  =========

The second and third rows were run with the named netlist copied over
build/pex/lna_core.spice, high range, default pad, on the layout as it
was before the gn line was lengthened (about 1 fF less on gn). Both signoff/lna.toml
and signoff/lna_core.toml name build/pex/lna_core.spice as the extracted
lna_core, so the two configurations simulate the same core.

4. Parasitic capacitance
------------------------

The table below gives Magic's capacitance of each net per side, wiring and
device fringe together, from build/pex/lna_core.magic.spice.

============  ==========  ==========  ==========  ============
Net           P half      N half      Budget      Difference
============  ==========  ==========  ==========  ============
gp, gn        32.9 fF     32.7 fF     10 fF       0.18 fF
gp-drp        2.61 fF     2.84 fF     1 fF        0.23 fF
Cn, routes    10.5 fF     10.5 fF     21 fF       0.03 fF
outp, outn    35.1 fF     35.1 fF     30 fF       0.06 fF
drp, drn      34.2 fF     34.1 fF     25 fF       0.13 fF
casp, casn    43.6 fF     43.5 fF     30 fF       0.06 fF
============  ==========  ==========  ==========  ============

Every difference between the halves is within 1 fF. The gate, gate to own
drain, output, drain and cascode nets are over budget. Of gp's 32.9 fF,
20.4 fF goes to vss (poly bars and straps at both finger ends, the gate
line, the Cin and Cn stacks) and 4.7 fF to srcp. The gate to own drain
figure is mostly the poly-to-Metal1 fringe of the 36 fingers, and the
drain and cascode figures are mostly the coupling between interleaved
source and drain stripes (18.9 fF from drp to srcp, 16.5 fF from outp to
casp). Cn with routes is 9.8 fF of MIM and 0.7 fF of route. The budget
misses were met by retuning the core, as section 5 shows.

5. Retuning on the extracted core
---------------------------------

With the schematic sizes the extracted core centred the input match at
2.33 GHz at slow_hot with a differential Re Zin near 65 ohm, and Sdd11
reached -9.75 dB there. Ls was raised from 1.0 to 1.6 nH (xschem/lna.sch)
and Cn cut from 3.5 to 2.5 um (19 to 9.8 fF), with M1 kept at 36 fingers
and Ctank unchanged. The bias replica's copy of the Ls loss followed Ls.
The figures below are with the extracted core, from the corner grid of
``make corners`` (doc/corners.rst), at the four corners of the sign-off
configuration.

============  =========  =========  ==========  ==========  ============  =========  =========
Combination   Gain, sp   Sdd11 hi   Sdd11 lo    Sdd11 pad   Step          NF         Gain, fn
============  =========  =========  ==========  ==========  ============  =========  =========
typ           26.68 dB   -18.7 dB   -18.5 dB    -11.2 dB    11.71-12.10   1.95 dB    26.46 dB
ss_1v08_105c  24.48 dB   -15.0 dB   -14.8 dB    -11.1 dB    11.52-11.61   2.35 dB    23.99 dB
ss_1v08_m40c  25.70 dB   -17.2 dB   -17.0 dB    -11.1 dB    11.65-11.79   1.50 dB    25.22 dB
ff_1v32_m40c  26.10 dB   -18.4 dB   -17.9 dB    -10.6 dB    12.18-12.38   1.62 dB    26.23 dB
============  =========  =========  ==========  ==========  ============  =========  =========

Sdd11 pad is the worst of both ranges at a pad of 40 fF and 110 fF. Gain,
fn is the function bench. ss_1v08_105c, ss_1v08_m40c and ff_1v32_m40c are
the conditions of slow_hot, slow_cold and fast_cold. Every K and delta row
holds at these corners.

6. Run times
------------

The run times below were measured on this machine, one ngspice thread.

============================================  ========
Step                                          Time
============================================  ========
make core                                     2.3 s
make extracted, clean build, core included    3.4 s
sp bench, one corner, extracted core          2.2 s
function bench, one corner, extracted core    28 s
make pex (all benches at typ, mismatch)       175 s
============================================  ========
