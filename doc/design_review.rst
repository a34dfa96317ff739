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
     - The neutralisation is partial (Cn of 9.8 fF against 74 fF of Cgd1),
       so the common-mode feedback is about 84 fF rather than 148 fF. steer
       and steer_b carry 2 pF each to vss, which takes the driver's output
       impedance at 2.45 GHz from about 100 to 27 ohm.
     - sp bench k_common_min and delta_common_max of both ranges at every
       corner, held above 1 and below 1 by rows of the project's own, and
       the cm_kick bench on the joined circuit (a 10 mV, 100 ps
       common-mode pulse on both inputs, the source common mode
       terminated, shorted and open, both ranges), whose ringing 50 ns
       later the row cm_ring holds at -40 dB or less at every corner.
   * - C2
     - No bench held the pad and ESD capacitance between the off-chip Lg and
       the M1 gate. About 150 fF per side detunes a match sized without it
       to about -2.5 dB.
     - serious
     - The bench places a 1 nH bondwire, the kit's 2 kV ESD pair and 90 fF
       of pad metal on each input. Ls (1 nH), Lg (9.85 nH) and M1 were sized
       with them, and the allowed pad range is published.
     - sp bench at every corner, and the rows sdd11_high_pad and
       sdd11_low_pad, which hold Sdd11 at -9 dB or less with 40 and 110 fF
       of pad metal at every corner.

3. Review of the first cut
--------------------------

The landed first cut was read against the specification and run by a
reviewer who had no part in it. Each case below failed on the first cut.
The fix is in the circuit or the benches, and the bench or row named
beside it shows the case fixed at every corner of signoff/lna.toml, on the
drawn and extracted core. V10 is closed in the documents alone, and no
bench covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - ``make typ RANGE=low`` stopped. The noise and function benches ran in
       the low range but printed nf_high_db and gain_high_db, which the
       high-range rows judged (noise read 4.78 dB and failed nf_high).
     - moderate
     - Every single-range bench writes its gsel level, and its figures are
       named for the range that ran. make typ runs every bench to the end
       and names the benches whose rows were missed.
     - tests/test_tables.py (range of a run, figures named for it),
       and make typ with RANGE unset, high and low.
   * - V2
     - A fresh machine could not run the README's commands, because only
       the CI script installed the Python packages.
     - moderate
     - requirements.txt and ``make venv``, on which make typ and make check
       depend, install every package the post steps and tests import into
       build/venv.
     - .ci/run, which installs no Python package of its own and runs
       ``make check`` from a clean clone.
   * - V3
     - The op bench read idd at 380 to 400 ns, 6.38 against a settled
       6.7 mA at typ, and the slow corners' gain was up to 0.5 dB short.
     - serious
     - The op bench runs 3 us and reads each range in two windows 200 ns
       apart. Every transient bench starts its tone, edges or kick at
       settle_time (1 us). The vbias feed was cut from 1.2 kohm to 300 ohm.
     - rows op_settled (the two windows within 1 %) and bias_settled
       (powerup_ns at most 800 ns, against settle_time of 1 us).
   * - V4
     - With the reference present before the supply, iref, vbias and both
       M1 gates sat near the reference's compliance, and a 20 ns supply
       ramp then drew 41.9 to 82.8 mA for about 100 ns.
     - serious
     - A clamp fed from iref alone holds the reference node near one Vgs
       while vdd is absent and opens once vdd is up. The benches model the
       reference as a PMOS mirror on its own supply.
     - power_sequence bench (reference 1 us before, with and 1 us after the
       supply, 20 ns and 100 us ramps) and its row power_sequence_peak,
       at most 15 mA. The first cut read 62.8 mA at typ there.
   * - V5
     - The bias replica was not a unit of M1 (one 4.57 um finger against
       4 um fingers, cascode widened 1.37 times), and the core drew
       3.05 mA per side against the replica's 3.5 mA.
     - moderate
     - M1 is 36 fingers of 4.44 um and the replica one such finger with
       36 times the Ls loss in its source and a unit of the cascode
       on-width on its drain.
     - op bench core_side_ma, replica_ua and replica_ratio at every corner.
   * - V6
     - The Ld note claimed 1.6 pF per output (the tank holds about 1.4 pF)
       and the Ls note 50 ohm at the pins (the sp bench read 106 ohm).
     - minor
     - Both notes, and every size note of the bias block, were read
       against the simulated values.
     - sp bench re_zin_ohm, and the op bench's printed currents.
   * - V7
     - The common-mode kick and the 6.72 mA of the failure notes came from
       runs that were not in the repository.
     - moderate
     - The kick is the committed cm_kick bench, and the failure notes cite
       committed benches.
     - cm_kick bench and its row cm_ring at every corner.
   * - V8
     - The pad range of 40 to 110 fF was held only by a run outside CI, and
       10 fF more on each M1 gate moves Sdd11 at slow_hot by 1.6 dB.
     - moderate
     - Rows of the project's own on Sdd11 of both ranges at 40 and 110 fF.
     - rows sdd11_high_pad and sdd11_low_pad at every corner.
   * - V9
     - After a +10 dBm, 50 ns burst the high-range gain stayed more than
       0.5 dB short for about 100 ns, because the M1 gate DC sits low and
       recovers with the gate-feed time constant.
     - moderate
     - The recovery is left as it is, because a shorter gate-feed time
       constant costs noise figure, and is published as a figure.
     - overload bench recovery_ns, held to 300 ns by the row
       overload_recovery at every corner.
   * - M2
     - signoff writes extracted MOS with pre_layout = 0, one device per
       finger, which drops about 60 fF of M1's gate capacitance and 95 % of
       its gate resistance.
     - serious
     - One drawn M1 was compared with the schematic device in four forms.
       The sign-off netlist merges the fingers back into one device with
       pre_layout = 1 and keeps every capacitor of Magic's extraction.
       The core was retuned on it (Ls 1.6 nH, Cn 9.8 fF).
     - ``make m1y`` (benches/m1_y.sp) and every row of signoff/lna.toml and
       signoff/lna_core.toml on build/pex/lna_core.spice.
   * - M3
     - The planted tank fault edited only the core schematic, so it was no
       longer caught once the core was drawn.
     - serious
     - The circuit fault now supplies the gain-select output stages from
       vdd (lna_gsel stays schematic), which pulls the step to 36 dB.
     - signoff run, faults group: tests/faults/gsel_supply_vdd.patch caught
       by the row step_max.
   * - V10
     - The documents gave compression and overload levels at which the
       cascodes exceed the PDK's 1.6 V, and common-mode K without its ideal
       vss.
     - moderate
     - Both limits are stated beside those figures.
     - No bench records device voltages or bonds vss.

4. Review of the behavioural model
---------------------------------

The plan's section on the model was reviewed before it was built (M1, M4
and M5). The model and its bench were then read and run by a reviewer who
had no part in them (MR1 to MR8), and the repairs were checked by a second
reviewer (MS1 to MS4). MS5 was found while running make iip3 after the
repairs. Open findings stand on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The plan's model took vgs = iin/(s Cgs) and all of id into the tank,
       which reads 1.2 to 2.2 dB high at typ, because Cgd1 carries about half
       the gate current and part of id is lost at the drain.
     - serious
     - The gate, inner gate, M1 source, M1 drain and cascode node are real
       nodes of the model, valued from Y-parameters of one M1 and of the
       cascode trio at the bias of the joined circuit, with the extracted
       wiring capacitors.
     - model bench, model.gain_error_db at every corner on the extracted core
       (row model_agreement, 0.030 to 0.048 dB).
   * - M4
     - With the only nonlinearity ahead of the range split both ranges print
       the same IIP3.
     - serious
     - An output limit fitted per range from a stepped tone through M1, Lis,
       the trio and the tank, past a held-node copy of M1, acting on the
       differential current.
     - make iip3: the ranges read +2.0 and +3.4 dBm on the model and -0.8 and
       +1.5 dBm on the transistors at typ (see MS1).
   * - M5
     - No row could catch a fault that must move a model figure.
     - moderate
     - Row model_gain_high (model.gain_high_db at least 15 dB). The planted
       fault types the tank inductors a decade low (0.3 nH) in the top cell,
       which the fit reads. Decade slips in the bias were tried first and
       kept the model above 17.4 dB (Design failures, note 8.7).
     - signoff run, faults group: tests/faults/ld_decade_low.patch caught by
       model_gain_high at every corner (-7.6 to -8.7 dB), while
       model_agreement still holds.
   * - MR1
     - The model was unstable in common mode near 27 GHz (Re Zcm -82 ohm at
       30.4 GHz), so a tone after power-up read about 12 dB below its .ac
       gain. The non-reciprocal c_ds/c_sd pair was the cause, and the model
       had no vdd decoupling.
     - serious
     - Six reciprocal capacitors and the non-reciprocal part as a bounded
       current from a source node lagged by 20 ps, and lna_decap fitted from
       its own run onto the vdd pin.
     - rows model_common_mode (least Re Zcm 1 to 100 GHz, 2.97 to 3.01 ohm)
       and model_tone (0.009 to 0.030 dB) at every corner.
   * - MR2
     - M1 had no square term, so the second-order products through Ls were
       missing from IM3.
     - serious
     - id carries gm2 vgs^2 (0.120 A/V^2 at typ).
     - tests/test_fit.py (square term fitted back with both signs); make
       iip3.
   * - MR3
     - The high-range limit had no cubic term, so IM3 rose with slopes of 2.6
       to 5.2 and the two-tone fit was refused.
     - moderate
     - A fitted cubic term in the limit, with each step weighted against its
       own compression.
     - iip3 bench: IM3 slope 3.02 (high) and 3.01 (low) at typ.
   * - MR4
     - M1's nonlinearity was counted twice, once in the limit fit and once in
       the model.
     - moderate
     - The limit is fitted past a copy of M1 driving a held node, and acts on
       the differential current only.
     - hand check in the model's document, section 4: compression within 0.1
       dB of the transistors up to -10 dBm.
   * - MR5
     - Three slips planted in the fit passed every test and model_agreement.
     - moderate
     - Known-answer tests of fit_m1, fit_output and the M1 rows; rows
       model_agreement_low (at most 1 dB) and model_step_agreement (at most
       0.5 dB).
     - pytest; model bench at every corner.
   * - MR6
     - The model's pins were unlike the IP's: constant supply current, an
       instant range switch, output common mode at vdd.
     - moderate
     - Supply and tank currents turn on with vdd and follow iref, a 1.3 ns
       range lag, and Ld's series loss in the tank.
     - operating point against the transistors at typ: 7.459 against 7.468
       mA, outputs equal to 0.1 mV (second look, probe). The lag is open
       (MS3).
   * - MR7
     - Stale texts in the model's document and the configuration.
     - minor
     - Rewritten.
     - reading.
   * - MR8
     - The bounds of the model were not stated.
     - minor
     - The model's document, section 5, states them.
     - reading.
   * - MS1
     - The model's M1 is a function of vgs alone, so its third-order products
       are too small.
     - serious
     - Open: M1's vds terms from a two-dimensional sweep. Listed on
       signoff/pending as model_im3.
     - make iip3 at typ: model +2.0 / +3.4 dBm against transistors -0.8 /
       +1.5 dBm.
   * - MS2
     - M1's polynomial is fitted over +/-80 mV of vgs and used past it at -10
       dBm.
     - moderate
     - Open: a wider sweep and a curve that falls towards cut-off. Listed as
       model_m1_range.
     - a P1dB comparison of model and transistors, not run.
   * - MS3
     - The model settles 1.4 to 1.9 times slower than the transistors after a
       gsel edge.
     - moderate
     - Open: the lag fitted per corner, or lagged in dB. Listed as
       model_gsel_lag.
     - a probe at typ: 4.7 and 6.2 ns against 3.3 ns.
   * - MS4
     - Texts left stale by the repairs.
     - moderate
     - The model's document and the pending list rewritten; the linearity
       page regenerated by make iip3. The plan's model table (section 9 of
       the plan) still lacks gm2, the delayed current and the decap.
     - reading.
   * - MS5
     - OpenVAF made two implicit equations of the range-dependent cascode
       delay multiplying ddt, which crept for hundreds of ns in an idle
       transient and stalled every two-tone run after about 600 ns.
     - serious
     - The delay sits inside ddt as a charge.
     - iip3 bench at typ: a corner in 38 s with six runs at once.

5. Review of the drawn core's wiring
------------------------------------

The drawn core was read against its layout and run with Magic's resistance
extraction of the same GDS by a reviewer who had no part in it. Each case
below failed on that core (W1 to W14), or was met while repairing it (W15
and W16). The runs named beside each fix are described in section 6.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The sign-off netlist held Magic's capacitance and no wiring
       resistance. With it, 15.6 ohm lay between each output and its tank
       capacitor, 14 to 23 ohm in the tank's vss return and 8.5 to 9.3 ohm
       on srcp, srcn, drp and drn, and the high-range gain at typ fell from
       28.4 to 16.7 dB.
     - critical
     - The RF wiring was redrawn on stacked buses, the tanks sit over their
       outputs, and one Metal5 sheet joins the tank bottom plates. Every RF
       port path is now 0.88 ohm or less.
     - rows wiring_rf_path, wiring_halves and wiring_tank_return on the
       extracted core (signoff/lna_core.toml), and ``make wiring``.
   * - W2
     - Neither configuration signed off the core with its resistance.
     - critical
     - Both take Magic's extraction with parasitics = "rc". layout/extracted.py
       keeps the resistor network and ties each merged device at the joined
       pieces of its fingers.
     - signoff run on both configurations, tests/test_extracted.py (rc merge
       with a known tie and known areas).
   * - W3
     - No document tabled the resistance of the RF paths.
     - minor
     - The extraction datasheet tables each path against its budget and the
       c and rc forms at typ and slow_hot.
     - doc/extraction.rst, sections 3.4 and 3.5.
   * - W4
     - No planted layout fault could be caught only by the resistance.
     - moderate
     - tank_join_strap draws the join of the tank plates as a 0.2 um strap.
       It passes DRC and LVS and costs about 2 dB of gain, which no gain row
       catches, so a wiring row judges it.
     - faults group of signoff/lna_core.toml, caught by wiring_tank_return
       (7.3 ohm against 1 ohm).
   * - W5
     - The gate edge was counted twice, by pre_layout = 1 and by Magic's
       gate-to-own-source and drain capacitors (Cgg 204.5 against 197.2 fF),
       and ad = as was given to every device.
     - moderate
     - Magic's capacitors between a merged device's gate and its own drain
       and source are left out at pre_layout = 1, and areas are summed by
       schematic terminal.
     - make m1y (Cgg 197.2 fF, as the schematic), tests/test_extracted.py.
   * - W6
     - The match depended on the finger accounting. With signoff's own
       per-finger netlist Sdd11 read -12.4 dB at typ and -7.9 dB with 40 fF
       of pad metal.
     - serious
     - signoff/lna_core.toml keeps the per-finger rc netlist as a bracket
       with rows of its own (gain at least 20 dB, Sdd11 at both pad ends).
       The pad rows are not met (section 5.1).
     - rows core_gain_high_fingers, core_sdd11_high_pad and
       core_sdd11_low_pad, the last two on signoff/pending.
   * - W7
     - The match was not held with the board's Lg tolerance (40 fF of pad
       metal with Lg 3 % low read -9.51 dB at fast_cold).
     - moderate
     - benches/board.spice has lg_tolerance, and the pad rows are repeated
       with Lg 3 % low and high.
     - rows sdd11_high_pad_lg and sdd11_low_pad_lg.
   * - W8
     - ``make typ`` exited 2 on a fresh machine after 11 minutes, because it
       ran the schematic core, which misses the pad row by design.
     - moderate
     - make typ builds the core and its extraction and runs every bench on
       them. VIEW=schematic runs the schematic and accepts only the pad-row
       misses, and RANGE=low or high accepts only the other range's rows.
     - make typ, make typ RANGE=low and make typ VIEW=schematic on a clean
       clone.
   * - W9
     - The layout rule script flagged a 0.2 um line ending in a 0.6 um pad,
       and counted an uncontacted P+ island as a substrate tie.
     - moderate
     - The run is taken only beside the wide part, and a tie counts only at
       contacts under Metal1 on vss.
     - tests/test_layout_rules.py, both cases in both orders.
   * - W10
     - The M1 pair had no guard ring, Cin lay over bare substrate and the
       gate lines were unshielded.
     - moderate
     - A closed P+ ring around the M1 row, a vss comb under each Cin, vss
       shields beside the gate lines and a gate stub per segment.
     - signoff run signoff/lna_core.toml (DRC, LVS), make rules.
   * - W11
     - The pending list and the README said every part was built, but
       lna_bias, lna_gsel and lna_decap are not drawn.
     - minor
     - Each undrawn block is a cell key on signoff/pending.
     - signoff/pending, printed by make check.
   * - W12
     - The idd row says the reference current is included, but the benches
       read i(vsup) alone.
     - minor
     - The op bench adds the current that the IP draws at iref, read through
       a probe at the pin.
     - op bench, row idd (7.44 mA at typ on the extracted core).
   * - W13
     - Wrong notes on the M1 headroom in lna_bias, the transistors' gsel
       settling on the pending list and Cn in this review.
     - minor
     - Each note restated from the grid and the benches.
     - doc/corners.rst (headroom), gsel bench.
   * - W14
     - Style slips, and iip3.py imported a bench reader from the package's
       __main__.
     - minor
     - The bench readers moved to lagstep_lna.benches.
     - tests (every post step imports from it).
   * - W15
     - The first redraw left 28 ohm between each Cin top plate and its M1
       gate, through single via1s that Magic counts at 9 ohm each.
     - serious
     - Metal1 gate stubs landing through via arrays on Metal2 and Metal3
       gate lines (about 4 ohm).
     - ``make wiring`` (Cin top plate to M1 gate).
   * - W16
     - With the M1P buses wrapped round the M1N buses, drp and srcp carried
       8 and 10 fF more than drn and srcn, and the halves differed by
       0.12 dB and 0.78 deg at typ with no mismatch.
     - moderate
     - Metal1 loads of their own net under vss plates bring drn and srcn
       within 1 fF of drp and srcp. Most of the imbalance came from steer_b
       and vcas, labelled at one edge, which put more Metal2 in series with
       the far half's gates. Both lines and steer are labelled on the axis,
       and the halves differ by 0.018 dB and 0.006 deg at typ.
     - sp bench, gain_imbalance_db and phase_imbalance_deg, and the
       mismatch run of make corners.

5.1 Match of the per-finger netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The per-finger netlist of signoff/lna_core.toml carries about 17 fF less
gate capacitance and less gate resistance than the merged netlist, so its
input resonance sits higher and its match is centred at a larger pad. The
-9 dB window of the input network spans about 120 fF of pad metal at typ,
and the two forms, the four corners, the Lg tolerance and the published
40 to 110 fF must all fit in it. Lg was moved in three attempts, each run
at the four corners with ``signoff sim ... sp --samples 0 --at lg=...``
on the final layout. The table gives the worst Sdd11 of both ranges for
each form (merged with Lg 3 % low and high as its rows ask).

=========  ==========================================  ==========================================
Lg         Per-finger, pads 40 and 110 fF              Merged, pads and Lg +/-3 %
=========  ==========================================  ==========================================
9.85 nH    -8.66 dB (fast_cold, 40 fF), missed         -9.40 dB (slow_hot, 110 fF, Lg +3 %), met
9.95 nH    -8.99 dB (fast_cold, 40 fF), missed         -9.04 dB (slow_hot, 110 fF, Lg +3 %), met
10.1 nH    -8.80 dB (slow_hot, 110 fF), missed         -8.54 dB (slow_hot, 110 fF, Lg +3 %), missed
=========  ==========================================  ==========================================

No Lg holds both forms with margin, so Lg stays at 9.85 nH, where the
merged netlist that signs off the specification keeps 0.4 dB, and the two
per-finger pad rows stay on signoff/pending with their best figures. The
window is set by the input network's Q. A wider window needs a larger
input capacitance for the same Lg, that is a wider M1 with its bias and
the current budget redone, which is left for a later revision.

6. Runs
-------

Sections 1 and 2 quote the first cut's ``signoff run signoff/lna.toml`` on
the schematic netlists and the pad sweep ``signoff sim signoff/lna.toml sp
--samples 0 --at cpad=...`` at slow_hot and fast_cold. Section 3 rests on
``signoff run`` of signoff/lna.toml and signoff/lna_core.toml with the
drawn core, and on the corner grid of ``make corners`` tabled in
doc/corners.rst. Section 4 rests on the model bench at the four corners
(``signoff sim signoff/lna.toml model --corner C --samples 0``), the
reviewers' probes at typ named in it, and ``make iip3``. Section 5 rests
on ``signoff run`` of both configurations with parasitics = "rc", on
``make wiring``, on the sp bench at typ with and without the layout fixes
(``signoff sim signoff/lna.toml sp --corner typ --samples 0``), and on the
Lg attempts of section 5.1.
