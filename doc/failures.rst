.. ===========================================================================
.. failures.rst  design failures met, with cause and fix
.. ===========================================================================

Design failures
===============

Each failure below was met in simulation while the first cut was sized. The
cause and the fix are given for each, and the figures come from the block
benches named.

1. Gain-select driver
---------------------

1.1 Both steering nets low at once
   With symmetric predrivers the steer_b chain, one inversion longer, lagged
   the steer chain, and both nets sat below half of vcas for 82 ps at typ.
   The cascode node then jumps because no cascode beside M2 is on. The
   predrivers were given a weak pull-up (3 um PMOS against a 6 um NMOS) so
   the rising net leads, and the crossing moved to 0.64 to 0.77 of vcas.

1.2 Low crossing at fast_cold
   At fast_cold the output NMOS sees 1.32 V of gate drive while the PMOS sees
   only vcas, and the crossing fell to 0.46 of vcas. The output NMOS was cut
   from 6 to 4 um, which raised the crossing to 0.57 at the cost of a fall
   time constant of 0.75 ns at slow_hot.

1.3 Decoupling charge on vcas
   The 2 pF decoupling on each steering net, added for common-mode
   stability, raises the charge drawn from vcas on each edge from 0.38 to
   2.45 pC. Against 50 pF the dip is 41 mV and the nets follow the slow
   recovery of vcas.

1.4 Leakage read from a transient
   Static current taken from the end of a transient read 1.2 nA where the
   operating point gave 0.05 nA, because the run still carried the vcas
   recovery current. Static figures are taken from the operating point.

2. Bias
-------

2.1 Open gate bias
   In the first cut nothing joined the reference node to vbias, so the core
   current was near zero. A 1.2 kohm rppd now joins them, which also keeps
   the vbias decoupling out of the mirror loop.

2.2 vcas pulled low at power-up
   The follower's gate lagged the supply ramp, the follower pulled vcas
   down, and the 100 uA pull-up then took 240 to 300 ns to refill 60 pF. The
   vcas decoupling was moved to vdd and a small capacitor from the follower
   gate to vdd makes that gate approach from above.

2.3 Replica ringing
   A kick capacitor on the PMOS mirror gate made the replica undershoot by
   116 mV at power-up. It was removed.

2.4 Slow vbias
   A 2.3 kohm and 3.75 pF filter on vbias, with the M1 feeds, held the PMOS
   mirror back and vcas took 165 to 250 ns to settle. The filter is now
   1.2 kohm and 1.9 pF.

2.5 Follower output resistance
   A 120 um follower gave 275 to 360 ohm on vcas. At 360 um it gives 186 to
   320 ohm. Lower needs more current or a loop.

2.6 Core current 2.6 % high
   At the scaled width the cascode replica's source sat 30 mV below the core
   cascode node, because the replica runs at the edge of saturation. At 1.37
   times the scaled width the core current is 3.49 to 3.53 mA per side.

2.7 Silent netlist slips
   m=0 on a cap_cmim instance zeroed the whole operating point with no
   error, and a length written without its unit (l=30) was read as 30 m.
   Netlists are read back after every edit.

3. Core
-------

3.1 Input match with full neutralisation
   With Cn equal to Cgd1 (70 fF), Ls of 0.35 nH and the pad in place, the
   input read 22 ohm per side and Sdd11 was -6.9 dB in band. With full
   cancellation M1's gate carries about twice Cgd1 and Cgb besides Cgs, and
   the pad divides the real part further. Raising Ls to 0.8 nH reached only
   55 ohm differential, and widening M1 to 200 or 240 um raised the real
   part at a cost of 0.2 to 0.3 dB of noise figure. Cn was cut to 19 fF:
   the residual Cgd1 feedback into the capacitive cascode node adds a real
   part that carries no extra noise. With Ls of 1 nH the input reads
   79.5 ohm differential at typ. This holds while Lis stays at 0.5 nH or
   less, so that the M1 drain stays capacitive.

3.2 Tank tuned high
   A 24 um tank capacitor put the gain peak at 2.60 GHz. Removing the
   optional tank resistor took its substrate capacitance off the outputs as
   well. At 26.5 um the peak sits at 2.44 GHz in the high range and
   2.465 GHz in the low range.

3.3 vcas near the rail
   With the cascode node at 0.45 V, slow_cold needed vcas of 1.076 V on a
   1.08 V supply. The node was lowered to 0.40 V, which needs 1.02 V and
   leaves M1 0.186 V of headroom at slow_hot.

3.4 Step slope across the band
   M4's drain capacitance differs between on and off, so the tank moves by
   1.2 % between ranges and the step runs from 12.1 to 11.5 dB across the
   band at typ. A tank resistor of 1.6 to 3.2 kohm did not flatten it and
   cost 1.4 to 2.6 dB of gain, so the slope was accepted.

4. Joined circuit
-----------------

4.1 Slow power-up through the gate feeds
   The function bench read 26.2 dB at 250 ns against 27.8 dB from the sp
   bench, and the gsel bench's first edge read 53 ns. In the op transient at
   typ the M1 gate reached 0.400, 0.543 and 0.594 V at 100, 200 and 400 ns
   against 0.598 V settled, a time constant near 78 ns, which the 2.4 pF
   input capacitor and the 25 kohm gate feed account for. vcas rose from
   0.84 to 0.92 V over the same time. The function bench now runs to 400 ns
   and the first gsel edge comes at 400 ns. Power-up time is not a row of
   the specification, but the datasheet must state it.

4.2 Core current below the replica's
   The joined circuit draws 3.05 mA per side where the bias block's replica
   bench gave 3.5 mA. The Ls model's 1.5 ohm of loss raises the M1 source by
   4.7 mV, which the replica does not see. With that loss removed the supply
   current rose from 6.38 to 6.72 mA. The rest was not separated, and the
   replica's single 4.57 um finger against M1's 4 um fingers is the next
   suspect. The gain stays at 27.8 dB and the supply current under the
   7.2 mA budget, so the replica was left as it is for the first cut.
