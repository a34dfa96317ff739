.. ===========================================================================
.. design_review.rst  findings against the plan and where each is covered
.. ===========================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed before design work by reading and hand calculation.
Each finding below gives the case that fails, its severity, the fix taken
and the test or run that covers it. Figures quoted here come from the runs
named in section 3.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 50 ohm port left in the shared bench file loads every analysis. At
       typ a 0 V output port draws about 22 mA per side and the load falls
       from about 316 to 43 ohm, so the gain reads about 17 dB low.
     - serious
     - The ports stand in the sp deck alone, with the output ports coupled
       through capacitors that are shrunk to 1e-21 F for the .ac run. Every
       other bench has only the mixer load on the outputs.
     - op bench idd_ma, and sp bench gain_sp_error_db (.ac gain against the
       gain from the differential Z-parameters), held to 0.2 dB by the
       project's own row gain_sp_agreement.
   * - R2
     - With M2 alone in the high range the cascode node sits 0.12 to
       0.15 V lower than with M2 and M3. At 1.08 V M1 is left with 0.10 to
       0.15 V, the gain falls 3 to 5 dB and the step to 7 to 9 dB.
     - serious
     - The tank cascode M4, as wide as M3, is on whenever M3 is off, so the
       width on the cascode node is the same in both ranges. steer and
       steer_b come from the driver supplied by vcas.
     - op bench cas_shift_mv, held to 10 mV by the row cas_shift, and the sp
       bench step_min_db and step_max_db at every corner.
   * - R3
     - Cgd1 with an inductive M1 drain (Lis of 1.5 to 2 nH) takes Re Zin
       from 47 ohm to 1 to 9 ohm, and below zero at fast_cold from 2.4 to
       4.2 GHz.
     - serious
     - Cross-coupled cap_cmim from each M1 gate to the opposite drain
       cancels Cgd1. Lis is kept at 0.5 nH or less.
     - sp bench re_zin_ohm, k_min and delta_max of both ranges at every
       corner.
   * - R4
     - Settling was budgeted by time constants. A 0.5 dB window needs the
       steering net within 7 mV of vcas, about 5 tau, and the charge of
       the steering gates dips a 10 pF vcas by 50 to 100 mV.
     - serious
     - Each lag is budgeted as tau*ln(E0/0.059). The driver settles with
       tau under 2 ns at slow_cold and vcas is decoupled by 50 pF or more.
     - gsel bench settle_ns, with the vcas dip, the cascode step and the
       steering residuals printed beside it. At slow_cold the gain settles
       in 5.3 ns with a vcas dip of 25 mV.
   * - R5
     - ngspice 45 makes a resistor's noise 27 K hotter when its instance
       sets temp=, so the noise figure reads about 0.09 high.
     - moderate
     - The bench source resistors are noiseless and the measurement adds
       their 290 K term.
     - tests/test_noise.py: a matched 6 dB pad reads 6.02 dB at 16.85 C
       and 10*log10(1 + 3T/290 K) at -40 and 105 C, within 0.05 dB.
   * - R6
     - A 5 kohm gate feed costs about 0.6 dB of noise figure.
     - moderate
     - The feeds are rppd of 20 kohm or more.
     - noise bench at every corner, whose log lists each device's share.
   * - R7
     - M2's output conductance into the tank pulls the step to 13.1 to
       14.0 dB at L = 0.13 um.
     - moderate
     - M2, M3 and M4 use L = 0.26 um with W3 = 3 x W2.
     - sp bench step_min_db and step_max_db at every corner and over 20
       mismatch samples.
   * - R8
     - The -9 dB match window is about +/-6.7 % of frequency, and the oxide,
       MIM, hot Cgs and range shifts add up to about 6 %.
     - moderate
     - The input resonance is centred between slow_hot and fast_cold, and
       the constant width on the cascode node removes the range shift.
     - sp bench sdd11_high_db and sdd11_low_db at every corner.
   * - R9
     - The kit's default rfmode = 0 has no gate resistance, and Lg at Q = 30
       sits at the circuit temperature.
     - moderate
     - M1 uses rfmode = 1, and the inductor models make their loss noise
       at the circuit temperature.
     - noise bench at slow_hot, with each device's share in its log.

2. Second review
----------------

A second reading of the plan raised the two cases below. Each was run on the
joined circuit, and each is kept as rows or bench conditions of the
project's own.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - K and delta came from differential ports alone. In common mode the
       neutralisation adds to Cgd1, steer_b is no longer a virtual ground and
       M4's gate sits behind the driver's resistance, so an oscillation that
       cancels in v(outp,outn) could pass every differential row.
     - serious
     - The neutralisation is partial (19 fF against 74 fF of Cgd1), so the
       common-mode feedback is about 93 fF rather than 148 fF. steer and
       steer_b carry 2 pF each to vss, which takes the driver's output
       impedance at 2.45 GHz from about 100 to 27 ohm.
     - sp bench k_common_min and delta_common_max of both ranges at every
       corner, held above 1 and below 1 by rows of the project's own (least
       K 1.19 at fast_cold). A common-mode kick with the source common mode
       terminated, shorted and open decayed in every case on the core with
       ideal bias. The same transient on the joined circuit is still open
       and listed.
   * - C2
     - No bench held the pad and ESD capacitance between the off-chip Lg and
       the M1 gate. About 150 fF per side detunes a match sized without it
       to about -2.5 dB.
     - serious
     - The bench places a 1 nH bondwire, the kit's 2 kV ESD pair and 90 fF
       of pad metal on each input. Ls (1 nH), Lg (9.85 nH) and M1 were sized
       with them, and the allowed pad range is published.
     - sp bench at every corner. With 40 to 110 fF of pad metal Sdd11 stays
       at or below -10.5 dB at slow_hot and fast_cold.

3. Runs
-------

The figures above come from ``signoff run signoff/lna.toml`` on the
schematic netlists, whose report is build/signoff/lna/report.json, and
from the pad sweep ``signoff sim signoff/lna.toml sp --samples 0 --at
cpad=...`` at slow_hot and fast_cold.
