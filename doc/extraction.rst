.. ===========================================================================
.. extraction.rst  drawn core, its sign-off netlist and parasitics
.. ===========================================================================

Drawn core and extraction
=========================

1. Layout
---------

The core (lna_core) is drawn by layout/lna_core.py from the PDK's PCells
nmos, cmim, rppd and ptap1, and ``make core`` writes build/gds/lna_core.gds
in about 2 s. It measures 126.2 x 126.8 um.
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
are left out, which on the present layout are 559 elements between
fingers of one terminal. Magic's other 2498 resistors are kept.

The join gives each device exactly the resistance from its port to all of
its fingers joined, the joined figure of ``make wiring``. A tie at a single
finger piece would add that finger's own contact of about 10 ohm, and srcp
to M1P would have read 17.2 ohm where the joined figure was 7.6 ohm on
the first drawing. The join is
the low end. With every finger carrying an equal share of the current (the
shared figure of ``make wiring``) the resistance is 0.01 to 1.5 ohm higher.
A joined device also bridges the wiring between its segments, and lowers
the resistance of a device that it flanks (M4P flanks M2P, and casp to M2P
fell from 6.2 to 4.6 ohm on the first drawing). On that drawing the
merged netlist at pre_layout = 0 read 0.17 dB more high-range gain than
the per-finger netlist with capacitance only and 0.29 dB more with
resistance, so the tie was worth about 0.12 dB of gain at typ. On the
present wiring, with every RF path under 1 ohm, the tie matters less.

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

Of Magic's capacitance the merged netlist keeps 446.9 fF. With the M1
pairs left out, M1P in the Y bench matches the schematic's Cgg and Cgd
(section 3.1).

3.4 Wiring resistance
~~~~~~~~~~~~~~~~~~~~~

``make wiring`` runs layout/wiring.py, which solves Magic's resistor
network for the resistance from each RF port to the devices on its net
(every terminal of a device joined), and from each Cin top plate to its
M1 gate. The same script, run by signoff on its own extraction as the
bench wiring of signoff/lna_core.toml, gives the three wiring rows. The
table below gives the figures of the present layout against the budget of
1 ohm for an RF path and 0.2 ohm between the halves, with the first
drawing beside them.

====================================  ===============  ===============  ===============
Path                                  First drawing    P half (ohm)     N half (ohm)
====================================  ===============  ===============  ===============
outp to Ctank top plate               15.2             0.000            0.000
outp to M2, M4 drains                 6.5, 4.1         0.881, 0.433     0.881, 0.433
casp to M2, M3, M4 sources            6.2, 2.2, 3.9    0.873, 0.400,    0.873, 0.400,
                                                       0.332            0.332
drp to M1 drain                       7.7, 9.1         0.466            0.430
srcp to M1 source                     7.6, 9.0         0.454            0.412
vss to Ctank bottom plate             12.0             0.093            0.093
Ctank bottom plate to bottom plate    19.1             0.185
drp to Cn bottom plate                24.0             4.125            4.051
Cin top plate to M1 gate              17.7, 25.5       4.093            3.873
====================================  ===============  ===============  ===============

Every RF path is within its budget, and the largest difference between
the halves on one is 0.042 ohm (srcp and srcn). The Cn plates and the
gate lines are outside the budget. Cn's own reactance is about 6.6 kohm,
so 4 ohm in its route does not count, and the gate lines carry only the
gate current, whose resistance adds to M1's own gate resistance in the
noise figure. The gate lines differ by 0.22 ohm between the halves. In
signoff's netlist some vss pieces are joined by resistors of hundreds of
kohm. These are not in Magic's own network, where no vss resistor exceeds
30 ohm and every vss piece lies within 15 ohm of the vss label, and are
the exact equivalents left when signoff removes inner nodes, each beside
a path of a few ohm.

3.5 Netlist forms at typ and slow_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the sp and noise benches on the present layout in
the four netlist forms, from ``signoff sim CONFIG sp --samples 0`` and the
same with noise, at typ and slow_hot. Gain and NF are in the high range,
and step and Sdd11 are at the default pad of 90 fF. The c forms were run
through copies of the configurations with parasitics = "c".

==========================  ========  =========  ============  ==============  =========
lna_core netlist            Corner    Gain (dB)  Step (dB)     Sdd11 hi, lo    NF (dB)
==========================  ========  =========  ============  ==============  =========
Merged, c                   typ       26.78      11.76-12.12   -16.9, -16.8    1.94
Merged, rc (sign-off)       typ       26.54      11.75-12.17   -16.9, -16.9    2.05
Per finger, c               typ       28.19      11.91-12.26   -13.4, -13.0    not run
Per finger, rc (bracket)    typ       27.98      11.93-12.32   -13.3, -13.1    not run
Merged, c                   slow_hot  24.60      11.57-11.66   -13.8, -13.7    2.34
Merged, rc (sign-off)       slow_hot  24.28      11.53-11.66   -13.8, -13.8    2.46
Per finger, c               slow_hot  25.69      11.70-11.82   -12.2, -12.0    not run
Per finger, rc (bracket)    slow_hot  25.41      11.67-11.83   -12.1, -12.0    not run
==========================  ========  =========  ============  ==============  =========

The wiring resistance now costs 0.24 to 0.32 dB of gain and 0.11 dB of
noise figure in the merged netlist, against 11.4 dB and 1.1 dB on the
first drawing. The noise bench was not run on the per-finger netlists,
because its post step reads each device's contribution by name and signoff
renumbers the per-finger devices. The first drawing's figures at typ were
26.68 dB, 1.95 dB NF (merged, c) and 15.30 dB, 3.04 dB NF (merged, rc).

4. Parasitic capacitance
------------------------

The table below gives Magic's capacitance of each net per side, wiring and
device fringe together, from build/pex/lna_core.magic.spice of the present
layout, with the first drawing beside it.

============  ==============  ==========  ==========  ==========  ============
Net           First drawing   P half      N half      Budget      Difference
============  ==============  ==========  ==========  ==========  ============
gp, gn        32.9 fF         43.6 fF     44.2 fF     10 fF       0.58 fF
gp-drp        2.61 fF         3.80 fF     4.11 fF     1 fF        0.31 fF
outp, outn    35.1 fF         40.6 fF     40.6 fF     30 fF       0.00 fF
drp, drn      34.2 fF         43.4 fF     43.3 fF     25 fF       0.02 fF
casp, casn    43.6 fF         59.9 fF     59.9 fF     30 fF       0.00 fF
srcp, srcn    32.9 fF         42.1 fF     41.2 fF     none        0.92 fF
inp, inn      19.2 fF         23.9 fF     24.1 fF     none        0.20 fF
============  ==============  ==========  ==========  ==========  ============

Every difference between the halves is within 1 fF. The stacked buses,
the guard ring and the shields add 5 to 16 fF to each RF net. Of gp's
43.6 fF, 26.8 fF goes to vss (poly bars and straps at both finger ends,
the shielded gate line, the Cin and Cn stacks) and 7.6 fF to srcp. The
drain and cascode figures are mostly the coupling between interleaved
source and drain stripes (21.1 fF from drp to srcp, 18.9 fF from outp to
casp). The vss comb under Cin adds 4.5 fF to each input pin, which the
match sees as pad metal. The budget misses are held by the sizes of
section 5.

5. Sizes on the extracted core
------------------------------

With the schematic sizes the first extracted core centred the input match
at 2.33 GHz at slow_hot with a differential Re Zin near 65 ohm, and Sdd11
reached -9.75 dB there. Ls was raised from 1.0 to 1.6 nH (xschem/lna.sch)
and Cn cut from 3.5 to 2.5 um (19 to 9.8 fF), with M1 kept at 36 fingers
and Ctank unchanged. The redrawn core with its wiring resistance keeps
these sizes. It holds the margins of the plan at the worst corner (gain
at least 20 dB, Sdd11 at most -10 dB, NF at most 3.0 dB, step within
12 +/- 1.5 dB), as the table below shows. The figures come from
``signoff run signoff/lna.toml`` of ``make check`` in a clean clone of the
commit that first carried the final layout, merged rc netlist, at the four
corners of the sign-off configuration. doc/corners.rst gives the wider
grid of ``make corners``. Moving Lg off 9.85 nH was tried for the
per-finger bracket and is reported in the design review, section 5.1.

============  =========  =========  ==========  ==========  ==========  ============  =========  =========
Corner        Gain, sp   Sdd11 hi   Sdd11 lo    Sdd11 pad   Pad and Lg  Step          NF         Gain, fn
============  =========  =========  ==========  ==========  ==========  ============  =========  =========
typ           26.54 dB   -16.9 dB   -16.9 dB    -11.6 dB    -10.3 dB    11.75-12.17   2.05 dB    26.30 dB
slow_hot      24.28 dB   -13.8 dB   -13.8 dB    -10.5 dB    -9.4 dB     11.53-11.66   2.46 dB    23.79 dB
slow_cold     25.50 dB   -15.6 dB   -15.6 dB    -11.6 dB    -10.3 dB    11.66-11.84   1.58 dB    25.00 dB
fast_cold     26.03 dB   -18.7 dB   -18.2 dB    -11.0 dB    -9.9 dB     12.25-12.43   1.71 dB    26.15 dB
============  =========  =========  ==========  ==========  ==========  ============  =========  =========

Sdd11 pad is the worst of both ranges at pads of 40 fF and 110 fF, and
pad and Lg the same with Lg 3 % low and high. Gain, fn is the function
bench. Every K and delta row holds at these corners.

6. Run times
------------

The run times below were measured on this machine, one ngspice thread
each, on the rc netlist, with other runs sharing the cores.

============================================  ==========
Step                                          Time
============================================  ==========
make core                                     2 s
make extracted (c and rc forms, merge)        15 s
sp bench, one corner, three pads              30 s
overload bench, typ / slow_cold               6 / 19 min
p1db bench, typ / slow_cold                   5 / 8.5 min
signoff run signoff/lna_core.toml             1.6 min
============================================  ==========

The large-signal transients (overload, p1db) run 1.6 times as long on the
rc netlist as on the capacitance-only one, and set the length of
``make check``.
