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
