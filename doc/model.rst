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
M1                  gate row Cgs, Cgd, Cgb; drain and source rows as the
                    device's capacitance matrix against the bulk;
                    id = gm1 vgs + gm3 vgs^3 + gds vds - gmb vs
Ls, Lis             inductor with the series loss of Q = 10 at 2.45 GHz and
                    2.5 fF per nH at each end, as in the project's ind_q
Cascode trio        two-port Y between cascode node and output, one set a range
Output limit        tank current x / (1 + (x / i_limit)^(2 knee))^(1 / (2 knee))
Tank                Ld, Ct and Rp in parallel per side, Ld to vdd
Wiring              capacitors of the core netlist between the model's nodes
Quiescent currents  M1 current through the tanks, the rest from vdd to vss,
                    iref loaded by its operating-point resistance
==================  ===========================================================

The range is a smooth function of gsel, 0.5 (1 + tanh((V(gsel) - V(vdd)/2) /
50 mV)), which blends every range-dependent parameter between its low and
high value. The mixer load, the pad and Lg are not part of the model; they
stay in the board surroundings of every deck.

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
m1.sp           one M1 at its bias: Y-matrix 2.2 to 2.7 GHz, DC      gate resistance, Cgs, Cgd, Cgb,
                sweep +/-0.1 V; Cin, Cn and gate feed alone          matrix rows, gm1, gm3, gds, gmb,
                                                                     Cin, Cn, feed
output.sp       trio Y at 2.45 GHz; Ld and Ct alone 2.2 to 2.7 GHz;  trio two-port, DC share, tank
                both halves from the M1 gates through Lis, trio and  RLC, output limit and knee
                tank to the mixer load, gate tone 2 to 100 mV
gain.sp         .ac at 2.45 GHz, both ranges                         none: the check
==============  ===================================================  ==============================

The series gate resistance is the real part of a series RLC fit of 1/Ygg,
and is taken off the Y-matrix before the capacitances are read. gm1 and gm3
come from a fifth-order fit of the transfer curve over +/-80 mV. The
compression of M1's own cubic term is divided out of the stepped output
run before the limit is fitted, and the knee order (1 to 4) with the least
error in dB is kept. Wiring capacitors are read from the core netlist and
averaged over the halves. A pair of nets without an element of its own in
the model is split to ground at both ends.

The same gain deck runs on the model and on the joined transistor circuit,
so the whole-circuit gain is never a fitted parameter. The gain is
v(outp,outn) over half the EMF.

3. Agreement
------------

The model and the transistors agree at every corner as the next table shows
(``signoff sim signoff/lna.toml model --corner CORNER --samples 0``, lna_core
extracted). The specification allows at most 1 dB of high-range error.

==========  ============  ============  ==========  ===========  ===========
Corner      Model, high   Transistors   Error       Model, step  Transistors
==========  ============  ============  ==========  ===========  ===========
typ         26.648 dB     26.683 dB     0.035 dB    11.893 dB    11.886 dB
slow_hot    24.468 dB     24.480 dB     0.012 dB    11.539 dB    11.526 dB
slow_cold   25.684 dB     25.701 dB     0.018 dB    11.690 dB    11.680 dB
fast_cold   26.072 dB     26.104 dB     0.032 dB    12.304 dB    12.306 dB
==========  ============  ============  ==========  ===========  ===========

A run takes 7 to 9 s a corner, with no more than two ngspice runs at once.

The bias fault was tried once at typ by editing the generated lna_bias
netlist and restoring it afterwards. With the replica (XMBR) ten times wider, the model reads 18.50 dB
against 18.57 dB on the transistors, and with it ten times narrower 25.34 dB
against 25.36 dB. Neither takes the high-range gain below 15 dB.

4. Output limit
---------------

The output bench drives both M1 gates with a 2.45 GHz tone from 2 to
220 mV, each M1 returning through its own Ls, into Lis, the trio, the tank
and the mixer load. The linear tank current of each step is g_oc times the
cascode node's fundamental at the smallest step, scaled by the gate
amplitude, and the limit and knee order are fitted to the compression of
the output against it. In the low range the tank swing stays small, so
that range's limit mostly stands for M1's own compression. The fitted
values are listed below (``signoff sim signoff/lna.toml model --corner
CORNER --samples 0``).

==========  ==============  ============  ==============  ===========
Corner      Limit, high     Knee, high    Limit, low      Knee, low
==========  ==============  ============  ==============  ===========
typ         5.21 mA         2             2.81 mA         1
slow_hot    4.26 mA         2             2.37 mA         1
slow_cold   4.70 mA         2             2.52 mA         1
fast_cold   6.97 mA         2             3.04 mA         1
==========  ==============  ============  ==============  ===========

The limit was checked once at typ by hand against the joined transistor
circuit, with a tone from 1 us (after the bias has settled) and the gain
read over 2.0 to 12 ns after its start, the same deck run on the model and
on the transistors. The table gives the gain change from the -40 dBm gain.
This check is not a bench and is not repeated by signoff.

==========  ============  ============  ============  ============
Tone        High, model   High, trans.  Low, model    Low, trans.
==========  ============  ============  ============  ============
-20 dBm     +0.02 dB      +0.06 dB
-15 dBm     -0.39 dB      -0.40 dB
-10 dBm     -2.30 dB      -2.37 dB      -0.54 dB      -0.52 dB
-5 dBm                                  -1.60 dB      -2.02 dB
==========  ============  ============  ============  ============

5. Limits of the model
----------------------

- The parameters are taken at 2.45 GHz, so the model is exact there and
  approximate across the band. The tank is a parallel RLC fitted over 2.2 to
  2.7 GHz, about 1% off the impedance of Ld and Ct at 2.45 GHz.
- The quiescent currents are constant, so the model has no power-up or bias
  settling.
- The iref input is a resistor at its operating point.
- M1's current is a cubic in vgs, so it is bounded only by the output
  limit. Beyond the -5 dBm tone of section 4 the model has not been
  compared with the transistors.
