.. ===========================================================================
.. model.rst  behavioural model of lagstep-lna and its fit
.. ===========================================================================

Behavioural model
=================

1. Model
--------

models/lna_model.va holds one module, lna_model, with the ports of the IP
(inp, inn, outp, outn, gsel, iref, vdd, vss). It is compiled by OpenVAF and
is continuous in time. Each half is written as its equations, with the gate
(behind Cin), the inner gate (behind the series gate resistance), the M1
source, the M1 drain and the cascode node as real nodes, so the gate voltage
and the current lost at the drain are solved and not assumed. The parts are
listed below in signal order.

==================  ===========================================================
Part                Equations
==================  ===========================================================
Input               Cin from the pin to the gate, gate feed (R and its substrate
                    C) to ground, Cn from the gate to the opposite drain, series
                    gate resistance to the inner gate
M1                  Cgs, Cgd, Cgb, Cds, Cdb and Csb as two-terminal capacitors;
                    id = gm1 vgs + gm2 vgs^2 + gm3 vgs^3 + gds vds - gmb vs
                    + g_delay (vs - vs'), with vs' the source node through a
                    20 ps lag and vgs held smoothly past 0.25 V
Ls, Lis             inductor with the series loss of Q = 10 at 2.45 GHz and
                    2.5 fF per nH at each end, as in the project's ind_q
Cascode trio        two-port Y between cascode node and output, one set a range,
                    the cascode current taken from the node through its delay
Output limit        differential tank current x / (1 + cubic u +
                    u^knee)^(1 / (2 knee)) with u = (x / i_limit)^2
Tank                Ld with its series loss, Ct and Rp in parallel per side,
                    Ld to vdd
Wiring              capacitors of the core netlist between the model's nodes
Supply              lna_decap as a capacitor beside a damped capacitor
Quiescent currents  M1 current through the tanks, the rest from vdd to vss,
                    iref loaded by its operating-point resistance, all scaled
                    by the bias factor
==================  ===========================================================

The range is a smooth function of gsel, 0.5 (1 + tanh((V(gsel) - V(vdd)/2) /
50 mV)), taken through a 1.3 ns lag on an internal node, and it blends every
range-dependent parameter between its low and high value. The lag stands for
the steer and vcas nets, whose settling gives the gsel bench its settle_ns
of 3.3 ns at typ. The bias factor is 0.5 (1 + tanh((V(vdd) - 0.7 V) / 50 mV))
times the reference current over 100 uA, so the supply current turns on
with vdd and follows iref, while the gain does not follow iref. The mixer
load, the pad and Lg are not part of the model. They stay in the board
surroundings of every deck.

The measured capacitance matrix of M1 is not reciprocal, because Im Yds and
Im Ysd differ by about 130 fF. Written as a transcapacitance, that part grows
without bound with frequency and made the common mode unstable near 27 GHz.
It is made instead by g_delay (vs - vs'), which gives the same Im Yds at
2.45 GHz and is bounded by g_delay out of band. The conductance it adds at
2.45 GHz is taken off gmb. A lag near the 3 ps of a plain transit delay kept
the instability, and lags from 10 ps on removed it. The cascode current
carries its own 2.5 ps delay, the part of Im Yoc beyond the reciprocal Im Yco.

2. Block runs and fit
---------------------

The model bench (``make model``, or ``signoff sim signoff/lna.toml model``)
runs the block decks of benches/model on the transistors of the netlist
under test, with lna_core extracted, at each corner. The bias of every block
run is read from an operating point of the joined circuit in each range, so
a fault in lna_bias moves every fitted parameter. lagstep_lna/fit.py turns
the tables into parameters, as the next table shows.

==============  ===================================================  ==============================
Deck            Run                                                  Parameters
==============  ===================================================  ==============================
joined.sp       .op of the whole circuit, both ranges                bias of the other decks, supply
                                                                     current, iref resistance
decap.sp        lna_decap alone, .ac 10 MHz to 20 GHz                c_decap, c_damp, r_damp
m1.sp           one M1 at its bias: Y-matrix 2.2 to 2.7 GHz, DC      gate resistance, M1 capacitors,
                sweep +/-0.1 V; Cin, Cn and gate feed alone          g_delay, gm1, gm2, gm3, gds,
                                                                     gmb, Cin, Cn, feed
output.sp       trio Y at 2.45 GHz; Ld and Ct alone 2.2 to 2.7 GHz;  trio two-port and delay, DC
                both halves from the M1 gates through Lis, trio and  share, tank RLC, output limit
                tank to the mixer load, gate tone 2 to 220 mV; one
                more M1 into a held cascode node from the same gate
gain.sp         .ac at 2.45 GHz, both ranges                         none: the check
stability.sp    model alone: common-mode impedance at the input      none: the check
                pins 1 to 100 GHz; -40 dBm tone from 1 us after
                power-up against the .ac gain, both ranges
==============  ===================================================  ==============================

The series gate resistance is the real part of a series RLC fit of 1/Ygg,
and is taken off the Y-matrix before the capacitances are read. gm1, gm2
and gm3 come from a fifth-order fit of the transfer curve over +/-80 mV.
The fit stops with an error where any M1 capacitor comes out negative. The
held M1 copy of the output bench carries M1's own compression, which the
model already makes from gm2 and gm3. The linear tank current of each step
is therefore scaled by that copy's drain current, and the limit is fitted
to the compression that is left. Each step's error in dB is weighed against
its own compression plus 0.02 dB, so the small and mid steps count as much
as the clip. Ld's series resistance is read from the top cell, and l_tank
and r_tank are set so that the tank with it keeps the parallel RLC fit at
2.45 GHz. Wiring capacitors are read from the core netlist and averaged
over the halves. A pair of nets without an element of its own in the model
is split to ground at both ends.

The same gain deck runs on the model and on the joined transistor circuit,
so the whole-circuit gain is never a fitted parameter. The gain is
v(outp,outn) over half the EMF.

3. Agreement
------------

The model and the transistors agree at every corner as the next table shows
(model bench of ``signoff run signoff/lna.toml`` in a clean clone, lna_core
extracted with its wiring resistance). The specification allows at most
1 dB of high-range error. The project's own rows hold the low-range error
to 1 dB and the step error to 0.5 dB.

==========  ============  ============  ==========  ==========  ===========  ===========
Corner      Model, high   Transistors   Error       Error, low  Model, step  Transistors
==========  ============  ============  ==========  ==========  ===========  ===========
typ         26.732 dB     26.540 dB     0.192 dB    0.219 dB    11.920 dB    11.947 dB
slow_hot    24.563 dB     24.282 dB     0.281 dB    0.248 dB    11.584 dB    11.551 dB
slow_cold   25.783 dB     25.499 dB     0.285 dB    0.257 dB    11.736 dB    11.708 dB
fast_cold   26.118 dB     26.033 dB     0.085 dB    0.160 dB    12.292 dB    12.367 dB
==========  ============  ============  ==========  ==========  ===========  ===========

The block runs read each device of the rc netlist on its whole net, so
they leave out the wiring resistance that the joined circuit keeps. The
model therefore reads 0.09 to 0.29 dB high, against 0.03 to 0.05 dB on the
capacitance-only netlist of the first drawing.

The model alone is checked by the stability deck in the same run. The
project's rows need the least Re of the common-mode impedance at the input
pins, from 1 to 100 GHz, to be at least 0 ohm, and the tone gain after
power-up to be within 0.2 dB of the model's own .ac gain, in both ranges.
The next table gives both.

==========  ================  ==============
Corner      Least Re Zcm      Tone less .ac
==========  ================  ==============
typ         3.01 ohm          0.010 dB
slow_hot    2.97 ohm          0.035 dB
slow_cold   2.96 ohm          0.034 dB
fast_cold   3.04 ohm          0.020 dB
==========  ================  ==============

The least Re falls at 100 GHz, the end of the sweep. With reltol at 1e-4
the tone read 0.06 to 0.14 dB above the .ac gain from the time step alone,
so the stability deck runs at 1e-5.

A run takes about 20 s a corner, with no more than two ngspice runs at once.

The bias fault was tried once at typ by editing the generated lna_bias
netlist and restoring it afterwards. With the replica (XMBR) ten times wider, the model reads 18.50 dB
against 18.57 dB on the transistors, and with it ten times narrower 25.34 dB
against 25.36 dB. Neither takes the high-range gain below 15 dB.

4. Output limit
---------------

The output bench drives both M1 gates with a 2.45 GHz tone from 2 to
220 mV, each M1 returning through its own Ls, into Lis, the trio, the tank
and the mixer load. The linear tank current of each step is g_oc times the
cascode node's fundamental at the smallest step, scaled by the drain current
of the held M1 copy. The limit current, the knee order (1 to 4) and the
cubic weight are fitted to the compression of the output against it. The
cubic weight gives the limit a third-order term, so the compression at
small levels goes as the square of the level. The fitted values are listed
below (``signoff sim signoff/lna.toml model --corner CORNER --samples 0``).

==========  ============  ==========  ============  ===========  =========  ===========
Corner      Limit, high   Knee, high  Cubic, high   Limit, low   Knee, low  Cubic, low
==========  ============  ==========  ============  ===========  =========  ===========
typ         4.97 mA       3           0.1           2.81 mA      2          0.2
slow_hot    4.62 mA       2           0.1           2.35 mA      2          0.35
slow_cold   4.41 mA       3           0.1           2.32 mA      2          0.2
fast_cold   7.43 mA       4           0             2.18 mA      3          0.1
==========  ============  ==========  ============  ===========  =========  ===========

At fast_cold the fit keeps no cubic term in the high range, so the
third-order products of that range at small levels come from M1 alone.

The limit was checked once at typ by hand against the joined transistor
circuit, with a tone from 1 us (after the bias has settled) and the gain
read over 2 to 12 ns after its start, the same deck run on the model and
on the transistors. The table gives the gain change from the -40 dBm gain.
This check is not a bench and is not repeated by signoff.

==========  ============  ============  ============  ============
Tone        High, model   High, trans.  Low, model    Low, trans.
==========  ============  ============  ============  ============
-20 dBm     -0.04 dB      +0.05 dB      -0.03 dB      +0.04 dB
-15 dBm     -0.34 dB      -0.37 dB      -0.12 dB      -0.09 dB
-10 dBm     -2.30 dB      -2.29 dB      -0.49 dB      -0.51 dB
-5 dBm      -6.25 dB      -5.52 dB      -1.34 dB      -2.01 dB
==========  ============  ============  ============  ============

The limit acts on the differential tank current alone. M1's square term
puts a DC and a 2.45 GHz second harmonic into the common mode of each
half, which the stepped fit already saw in its fundamental. With the limit
on each half's whole current, the high range read -2.87 dB at -10 dBm. The
-5 dBm tone lies beyond the fitted steps in the high range, where the model
compresses 0.7 dB more than the transistors, and at the top of them in the
low range, where it compresses 0.7 dB less.

5. Limits of the model
----------------------

- The parameters are taken at 2.45 GHz, so the model is exact there and
  approximate across the band. The tank is a parallel RLC fitted over 2.2 to
  2.7 GHz, about 1% off the impedance of Ld and Ct at 2.45 GHz. Out of band
  the model's M1 departs from the transistor's Y-matrix (at 26 GHz Im Ydd
  is 28 mS against 18 mS). The least Re of the common-mode impedance at the
  input pins, read by the stability deck's probe by hand on the transistors
  at typ, is 1.6 ohm at 100 GHz and 13.7 ohm between 10 and 40 GHz, against
  3.0 ohm and 4.9 ohm on the model.
- The output limit is memoryless and fitted at 2.45 GHz with the mixer
  load, up to 220 mV at the M1 gate (about -10 dBm in the high range and
  -5 dBm in the low range). Beyond that it was compared with the
  transistors only in the hand check of section 4.
- M1's polynomial is fitted over +/-80 mV of vgs. Past 0.25 V its vgs is
  held smoothly, which changes the current by less than 0.1% at 100 mV,
  1.8% at 0.2 V and 10% at 0.25 V. At -10 dBm in the high range the
  transistor's vgs swings from -0.34 to +0.16 V, so at that level M1 is
  used well outside its fit, and the polynomial turns over at -0.18 V.
- M1 is a function of vgs alone, without the vds terms of the transistor.
  Its third-order products are therefore too small, and the model's IIP3
  at typ reads 2.9 dB above the transistors' in the high range and 1.9 dB
  in the low range (doc/linearity.rst).
- The range lag is one pole of 1.3 ns, worked out from the settling of the
  edge to the high range. The model settles in 4.7 ns after an edge to the
  high range and 6.2 ns after an edge to the low range, against 3.1 to
  3.4 ns on the transistors (a probe at typ, not a bench).
- The bias turns on with vdd and iref, but the gain does not follow iref,
  and the model has no bias settling of its own beyond the 1.3 ns range lag.
- The iref input is a resistor at its operating point.
