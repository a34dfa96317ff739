.. ===========================================================================
.. extraction.rst  drawn core, its sign-off netlist and parasitics
.. ===========================================================================

Drawn core and extraction
=========================

1. Layout
---------

The core (lna_core) is drawn by layout/lna_core.py from the PDK's PCells
nmos, cmim, rppd and ptap1, and ``make core`` writes build/gds/lna_core.gds
in about 2 s. It measures 126.2 x 126.0 um (15899 um2 as signoff reports).
Ld, Lis, Ls and Lg stay outside as lumped models, so their nets are ports
placed where each inductor would attach. outp and outn are labelled on the
TopMetal1 top plates of the tank capacitors, drp, drn, srcp and srcn on the
axis of the M1 buses, casp and casn on the Metal3 cascode source buses, and
vss on the Metal5 sheet that joins the tank bottom plates. The inputs inp
and inn are labelled on the Metal5 plates of Cin, and vbias on the Metal2
line that joins the feeds at the bottom edge.

.. image:: lna_core_layout.png

The rows are placed from bottom to top as the table shows. D is a dummy
whose gate, source and drain are tied to vss.

======================  ==========================================================
Row                     Contents, left to right
======================  ==========================================================
Input                   Cin P (40 x 40 um) over a vss comb, RFP, RFN, Cin N
Neutralisation          Cn P left of the axis, Cn N right of it, below the ring
Gate lines              gp and gn on Metal2 and Metal3, each between vss shields
M1                      D, M1P 18, M1N 18, M1N 18, M1P 18, D (fingers of 4.44 um)
M1 buses                sources below and drains above, Metal3 to Metal5
Cascode gate lines      steer, steer_b and vcas on Metal2
Cascodes                D, M3P, M4P, M2P, M4P, M3P, M3N, M4N, M2N, M4N, M3N, D
Tank                    Ctank P and Ctank N over their output sheets
======================  ==========================================================

The RF paths are drawn so that no signal current flows through a thin
strap or a tie row. Every source and drain stripe rises through via
stacks to buses of stacked Metal3 to Metal5, and each tank capacitor sits
over its own output sheet, which runs into its top plate on TopMetal1. The
two tank bottom plates are one Metal5 sheet across the axis, which carries
the differential tank current, and vss is labelled at its middle. The M1P
buses wrap round the M1N buses with 1.5 um gaps between the halves.

A closed P+ ring with Metal1 on it surrounds the M1 row, its buses and the
gate lines. The tie row above the cascodes is its top side, and it is
strapped to vss spines at both edges. Each M1 segment has its own Metal1
gate stub at its middle, landing on its gate line through via arrays, and
a gate link at each end, so every finger is contacted at both ends. A
Metal1 comb tied to vss lies under each Cin, joined only at its edge so
that no current loop forms. The cascodes use 4 um unit fingers at L =
0.26 um, so M2:M3:M4 is exactly 1:3:3, and the halves of the cascode row,
the tank and Cn are mirror images. The two Cn routes have the same shapes,
mirrored, and differ only in the landing vias.

2. Checks
---------

``signoff run signoff/lna_core.toml`` gives zero DRC errors in the PDK's
deck, an LVS match (16 devices and 16 ports), a pex pass on Magic's rc
extraction, and catches the three planted layout faults listed below.

=====================  ===============================================  =========================
Fault                  Slip                                             Caught by
=====================  ===============================================  =========================
cn_own_drain           Cn P lands on its own half's drain               LVS
cascode_tie_row_short  the tie row above the cascodes drawn short       make rules (LU.b)
tank_join_strap        the tank plates joined by a 0.2 um Metal5 strap  row wiring_tank_return
=====================  ===============================================  =========================

The guard ring covers the M1 row, so the earlier fault that dropped the
tie row below M1 no longer applies to the drawing. The tie row above the
cascodes took its place as the slip that the PDK's LU.b passes and the
project's own script catches. The tank strap passes DRC and LVS and costs
about 2 dB of gain at typ, which no gain row catches, because the edge
spines give the tank current a second path. Its plate-to-plate resistance
rises from 0.19 to 7.3 ohm.

3. Sign-off netlist
-------------------

The drawn core is signed off with its wiring resistance. Both
configurations take Magic's extraction with ``parasitics = "rc"``, in which
each net is split into pieces (NET and NET__...) joined by resistors, and
every finger terminal lands on a piece of its own. The two differ in the
form of the transistors, as the table below shows.

=====================  ==========================  ============================  ==========
Configuration          Netlist                     MOS devices                   pre_layout
=====================  ==========================  ============================  ==========
signoff/lna.toml       build/pex/lna_core.spice    one per schematic transistor  1
signoff/lna_core.toml  signoff's own extraction    one per finger                0
=====================  ==========================  ============================  ==========

signoff/lna.toml holds every row of the specification on the merged
netlist. signoff/lna_core.toml is the bracket. Beside the specification's
core_gain_high it holds three rows of the project's own on the per-finger
netlist: a high-range gain of at least 20 dB, and Sdd11 of at most -9 dB
in both ranges at pads of 40 fF and 110 fF.

3.1 Transistor form
~~~~~~~~~~~~~~~~~~~

``signoff extract`` gives each finger as a device of its own with
pre_layout = 0 and keeps rfmode = 1 on M1. The PDK's RF model reads both.
With pre_layout = 0 the overlap length lov falls from 29.4 to 20.4 nm and
the outer fringe cfrw of an RF device drops to 1e-18 F/ng. The PSP gate
resistance holds the offset rgo = 40 ohm once per device, so a device split
into 36 fingers carries it 36 times in parallel. The forms of one M1 (M1P,
159.84/0.13 um) were compared at 2.45 GHz with drain and source AC-grounded
at the schematic's operating point at typ (gate 0.598 V, drain 0.393 V,
source 4.8 mV, 3.26 mA). The drawn forms carry Magic's capacitance between
gp, drp and srcp only. The table below lists the figures of
benches/m1_y.sp, run by ``make m1y`` on the present layout.

==============================================  =========  ============  =========  =========
Form of M1                                      Cgg (fF)   Re Y11 (mS)   Y21 (mS)   Cgd (fF)
==============================================  =========  ============  =========  =========
Schematic, ng = 36, pre_layout = 1              197.2      0.389         34.0       73.6
signoff extract, 36 fingers, pre = 0            185.5      0.020         34.2       54.4
Merged, ng = 36, pre_layout = 0                 136.9      0.166         34.1       53.9
Merged, pre_layout = 1, all of Magic's C        204.5      0.389         34.0       76.2
Merged, pre_layout = 1, gate edge left out      197.2      0.389         34.0       73.6
==============================================  =========  ============  =========  =========

The sign-off netlist uses the last form. The finger split drops 95% of Re
Y11, which is the gate resistance and its noise, and pre_layout = 0 drops
60 fF of gate capacitance, so neither the per-finger nor the pre_layout = 0
form stands for the device that the schematic was designed with. The
fourth row was run before the accounting of section 3.3 was added.

3.2 Merged devices in the resistor network
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

layout/extracted.py merges Magic's fingers into one device per schematic
transistor, with its name, ng and rfmode. Each of the four terminals is
tied at one node made by joining the pieces that its fingers land on (for
example drp__XM1P_d). A joined node keeps the port or bare net name where
it holds one, so M1P's gate is gp. Resistors that then lie inside one node
are left out, which on the present layout are 319 resistors between
fingers of one terminal. Magic's other 1130 resistors are kept.

The join gives each device exactly the resistance from its port to all of
its fingers joined, the joined figure of ``make wiring``. A tie at a single
finger piece would add that finger's own contact of about 10 ohm, and srcp
to M1P would read 17.2 ohm where the joined figure is 7.6 ohm. The join is
the low end. With every finger carrying an equal share of the current (the
shared figure of ``make wiring``) the resistance is 0.01 to 1.5 ohm higher.
A joined device also bridges the wiring between its segments, and lowers
the resistance of a device that it flanks (M4P flanks M2P, and casp to M2P
falls from 6.2 to 4.6 ohm). The merged netlist at pre_layout = 0 reads
0.17 dB more high-range gain than the per-finger netlist with capacitance
only and 0.29 dB more with resistance, so the tie is worth about 0.12 dB of
gain at typ on the present wiring.

Junction areas are summed by the schematic terminal that each finger's
diffusion lies on, because Magic names a finger's drain and source in its
own order. M1 gets ad = 30.37 um2 and as = 33.03 um2, where a plain sum
gave 31.70 um2 to both.

3.3 Gate-edge accounting
~~~~~~~~~~~~~~~~~~~~~~~~

At pre_layout = 1 the PDK's model holds its own estimate of the gate edge
(lov 9 nm longer, and cfrw on an RF device). Magic's capacitance between a
device's gate net and its own drain and source nets stands for the same
fringe, so the sign-off netlist leaves it out for every merged device at
pre_layout = 1. Magic books this capacitance per pair of nets and places it
on pieces of its own choice, so the pair of nets is the only handle on it.
The coupling of each gate line to its own device's source and drain straps
goes out with it. The table below lists what is left out, as written in
the header of build/pex/lna_core.spice.

===================  ==========  ==============
Net pair             Devices     Left out
===================  ==========  ==============
gp-drp, gn-drn       M1P, M1N    2.62, 2.85 fF
gp-srcp, gn-srcn     M1P, M1N    4.69, 3.94 fF
vcas-outp, outn      M2          0.90 fF each
vcas-casp, casn      M2          3.01 fF each
steer-casp, casn     M3          2.90 fF each
steer-vdd            M3P, M3N    5.27 fF
steer_b-outp, outn   M4          2.60 fF each
steer_b-casp, casn   M4          2.90 fF each
===================  ==========  ==============

Of Magic's 390.2 fF the sign-off netlist keeps 346.2 fF. With the M1
pairs left out, M1P in the Y bench matches the schematic's Cgg and Cgd
(section 3.1).

3.4 Wiring resistance
~~~~~~~~~~~~~~~~~~~~~

``make wiring`` runs layout/wiring.py, which solves Magic's resistor
network for the resistance from each RF port to the devices on its net,
and from each Cin top plate to its M1 gate. The table below gives the
joined figures of the present layout.

====================================  ===============  ===============
Path                                  P half (ohm)     N half (ohm)
====================================  ===============  ===============
outp to Ctank top plate               15.2             15.2
outp to M2, M4 drains                 6.5, 4.1         6.5, 4.1
casp to M2, M3, M4 sources            6.2, 2.2, 3.9    6.2, 2.2, 3.9
drp to M1 drain                       7.7              9.1
srcp to M1 source                     7.6              9.0
Cin top plate to M1 gate              17.7             25.5
vss to Ctank bottom plate             12.0             12.0
Ctank bottom plate to bottom plate    19.1
====================================  ===============  ===============

Every figure is well above the 1 ohm allowed for an RF path, and the
halves differ by 1.3 ohm on drp and srcp and by 7.8 ohm on the gate. In
signoff's netlist some vss pieces are joined by resistors of hundreds of
kohm. These are not in Magic's own network, where no vss resistor exceeds
15 ohm, and are the exact equivalents left when signoff removes the inner
nodes, each beside a path of a few ohm.

3.5 Checks and figures at typ
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/lna_core.toml --only lvs,pex`` passes on the
per-finger netlist (16 devices and 16 ports, 390.2 fF and 1447 resistors).
The same run on a copy of lna_core.toml that names build/pex/lna_core.spice
passes on the merged netlist (16 devices and 16 ports, 346.2 fF and 1130
resistors). The table below gives the sp and noise benches at typ, high
range for gain and NF, from ``signoff sim ... --corner typ -j 1`` on the
present layout. The capacitance-only merged row was written by the
previous layout/extracted.py, which gave ad = as and kept all of Magic's
capacitance.

==============================  =========  ============  ==============  =========  =========
lna_core netlist                Gain (dB)  Step (dB)     Sdd11 hi, lo    Sdd11 pad  NF (dB)
==============================  =========  ============  ==============  =========  =========
Merged, c                       26.68      11.71-12.10   -18.7, -18.5    -11.2      1.95
Merged, rc (sign-off)           15.30      12.13-12.20   -18.1, -17.5    -10.5      3.04
Per finger, c                   28.37      11.91-12.30   -12.4, -12.1    -7.7       not run
Per finger, rc (bracket)        16.72      12.20-12.26   -11.4, -11.1    -7.4       not run
Merged, pre_layout = 0, c       28.54      11.97-12.35   -8.2, -8.0      -4.9       not run
Merged, pre_layout = 0, rc      17.01      12.20-12.26   -8.1, -7.9      -4.9       not run
==============================  =========  ============  ==============  =========  =========

Step is at the default pad. Sdd11 pad is the worst of both ranges at pads
of 40 fF and 110 fF. The wiring resistance costs 11.4 dB of gain and adds
1.1 dB of noise figure at typ. On the present layout the merged netlist
meets the specification's gain row at typ by 0.30 dB, and its mismatch
row misses (14.98 dB in one of 20 samples). The bracket misses its own
gain row (16.72 dB against 20 dB) and both Sdd11 rows at the 40 fF pad.
The other corners were not run on the rc form.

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
configuration. They were run on the capacitance-only netlist that preceded
the rc form of section 3.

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
make extracted, clean build, core included    7.2 s
sp bench, one corner, extracted core          2.2 s
function bench, one corner, extracted core    28 s
make pex (all benches at typ, mismatch)       175 s
============================================  ========
