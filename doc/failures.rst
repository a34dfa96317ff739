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
   cascode node, because the replica ran at the edge of saturation. The
   first cut widened the replica cascode 1.37 times, which hid the cause.
   Note 5.3 gives the repair.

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
   The joined circuit drew 3.05 mA per side where the replica set 3.5 mA.
   The Ls model's loss raises each M1 source by about 5 mV, which the
   replica did not copy, and the replica's 4.57 um finger differed from
   M1's 4 um fingers. Note 5.3 gives the repair, and the op bench now
   prints core_side_ma, replica_ua and replica_ratio.

5. Bias, second round
---------------------

5.1 Supply current surge with the reference first
   With the reference present while vdd was 0, nothing sank it, so iref,
   vbias and both M1 gates rose to the reference's compliance. When vdd
   then ramped in 20 ns the supply current peaked at 62.8 mA at typ and
   84.0 mA at fast_cold (power_sequence bench, reference modelled as a PMOS
   mirror on its own supply). A clamp fed from iref alone now holds the
   reference node near one Vgs while vdd is absent. MSENSE turns MCLAMP on
   as a diode, and MRELEASE opens it once vdd is up. The peak is now below
   8 mA at every corner, and the row power_sequence_peak holds it at 15 mA.

5.2 Bias read before it settled
   The op bench averaged 380 to 400 ns, but the M1 gates, fed through
   25.5 kohm with the 2.4 pF Cin behind them, need about 450 ns to bring
   the supply current within 1 %. The bench now runs 3 us, reads each range
   in two windows 200 ns apart, and its post step prints powerup_ns. The
   rows op_settled and bias_settled hold both.

5.3 Replica not a unit of M1
   M1 was redrawn on 36 fingers of 4.44 um, and MBR is one such finger with
   36 times the Ls loss in its source as rppd. MCR is a unit of the 192 um
   of cascode on-width at the same current density. The core now draws 36.3
   to 36.5 times the replica current over the corners. The rest sits in the
   replica's drain, which lies 5 to 22 mV below M1's because MCR has only
   0.2 V across it, and in the Lis drop that the replica does not copy.

5.4 Reference feed slowed power-up
   The 1.2 kohm feed from iref to vbias carried the gate charging current
   and lowered vbias during power-up. At 300 ohm power-up is 34 to 39 ns
   shorter, the noise figure does not move, and the replica loop keeps a
   phase margin near 109 degrees.

6. Benches
----------

6.1 Coarse time steps lowered the tone gain
   With the time step capped at 1 ns for the power-up and the default
   trtol, the tone got steps near 15 ps and the low-range gain read 0.7 dB
   low. The transient benches set trtol=1, which gives about 7 ps steps and
   agrees with a fixed 10 ps step within 0.02 dB.

6.2 Figures named for the wrong range
   The noise bench in the low range printed nf_high_db (4.70 dB), which the
   nf_high row then judged. Every single-range bench now writes its gsel
   level to range.txt, and the post step names the figures for the range.

6.3 Zero-ohm common-mode source
   An exactly 0 ohm common-mode source left the input nodes on an ideal
   source, and ngspice stopped with a time step too small. The shorted
   case of the cm_kick bench keeps 1 ohm.

6.4 Time step grew after the kick
   Once the circuit was quiet after the common-mode kick the step grew to
   140 ps, which cannot resolve ringing at 2.45 GHz. An isolated 2.45 GHz
   source with 1 pF, joined to nothing else, holds the step near 7 ps.

7. Drawn core
-------------

7.1 Input match centred low after extraction
   Each gate net carries about 33 fF in Magic's extraction, against the
   6 fF the schematic estimated, mostly from the poly and straps at both
   finger ends. At slow_hot the match centred at 2.33 GHz and Sdd11 read
   -9.75 dB. Ls was raised from 1.0 to 1.6 nH and Cn cut from 19 to 9.8 fF.

7.2 Drain and source bands loaded the halves unequally
   With the Metal2 bands ordered srcp, srcn, drn, drp, srcn ran beside drn
   for 82 um while drp had no neighbour of its own half, and the halves
   differed by 7.5 fF. The order srcp, drn, drp, srcn with thinner bands
   brings every difference within 1 fF.

7.3 Gate nets differed by 1.19 fF
   The outer M1P segments see more fringe to the dummies than the inner
   M1N segments. The gn line runs 14 um past its Cin stack to match.

7.4 A dropped tie row that the kit's deck passed
   A first layout fault dropped the tie row below the M1 row, but the kit's
   LU.b flags only an active area that does not touch the grown tie
   region, and the row above reached it. The project's own LU.b script
   checks every part of each N+ area, and the planted layout fault lands
   one Cn on its own half's drain, which LVS catches.

8. Behavioural model
--------------------

8.1 Cgs and Cgd counted twice
   The gate row of M1 was first written as two-terminal branches to the
   source and drain, while the drain and source rows of the capacitance
   matrix already carried the same charge. The model read 0.15 to 0.24 dB
   high at every corner. The gate row is now a one-terminal charge row,
   and the error is 0.035 dB or less.

8.2 Parallel RLC fit ill-conditioned
   The least-squares columns in omega and 1/omega were about 20 decades
   apart, and the tank fit returned a negative capacitance. Both columns
   are scaled about the band centre before the solve.

8.3 No output limit under a current-source drive
   An ideal current forced into the cascode node must pass through the
   cascodes, so nothing compressed at 0.9 V per side. The limit bench now
   drives the M1 gates with Ls in the source and scales the linear current
   from the smallest step. The model then follows the transistors within
   0.07 dB of gain change up to -10 dBm in the high range.

8.4 Transient stopped with timestep too small
   Capacitances blended between the ranges multiplied the time derivative
   of a voltage, so OpenVAF added implicit equations and a static
   transient stopped near 790 ns. The blended capacitances are written
   inside ddt() as charges.

8.5 A wiring capacitor sent to ground
   The 19 fF drain-to-source wiring capacitor was looked up by the order of
   its two net names and landed on ground. The lookup no longer depends on
   that order.

8.6 Singular matrix under a narrow replica
   With the replica ten times narrower a plain Newton start left the
   board's reference diode without conductance, and ngspice warned before
   it recovered. The model decks start the operating point with gmin
   stepping (.options noopiter), so no run ends with that warning.

8.7 A decade slip in the bias did not move the model below 15 dB
   The replica ten times narrower, ten and a hundred times too wide or ten
   times too long, and its loss resistor, the cascode replica, the
   level-shift resistor, the vcas current source and the follower each a
   decade off kept the model's high-range gain between 17.45 and
   28.14 dB at typ (model bench, one slip at a time). The bias holds the
   core current well enough that none of them makes a fault for the model's
   gain row. The planted fault that the model must follow is the tank
   inductors of the top cell typed a decade low (0.3 nH), which the fit
   reads through the tank runs, and the model's gain falls to -7.6 to
   -8.7 dB over the four corners.

8.8 Transcapacitance made the model unstable
   The non-reciprocal part of M1's capacitance matrix, written as a
   transcapacitance, grows without bound with frequency, and the model's
   common mode oscillated near 27 GHz through Lis and the drain
   capacitance. A tone after power-up read about 12 dB below the model's
   own .ac gain. The non-reciprocal part is now a bounded current from a
   source node lagged by 20 ps, which matches at 2.45 GHz and is stable. A
   3 ps lag still oscillated.

8.9 Symmetrising alone left a negative capacitor
   Setting the two drain-to-source entries equal left a source-to-bulk
   capacitance of about -99 fF, and a negative capacitor beside Ls makes a
   transient grow. M1 is written as six two-terminal capacitors and the
   delayed current, and the fit stops on a negative capacitor.

8.10 M1's square term clipped twice
   Limiting each half's whole tank current also clipped the DC and second
   harmonic of the gm2 term, which the stepped fit had already seen. The
   high range compressed 2.87 dB at -10 dBm against 2.29 dB on the
   transistors. The limit acts on the differential current alone, and the
   model reads 2.30 dB.

8.11 Tone gain read high from the time step
   At reltol = 1e-4 the transient tone after power-up read 0.06 to 0.14 dB
   above the model's .ac gain. The tone deck runs at 1e-5, and the
   difference is below 0.03 dB.

8.12 Time points printed as duplicates
   The steps at the start of the tone were closer together than wrdata
   prints, and the reader refused the table. The deck saves from 1 ns
   before the tone and the record is resampled.

8.13 Implicit equations stalled an idle transient
   The cascode delay, blended between the ranges, multiplied ddt() of the
   lagged node, so OpenVAF made two implicit equations. In an idle
   transient they crept for hundreds of ns, time steps began to be
   rejected near 550 ns, and a two-tone run at a fixed 2.5 ps step did not
   reach its 1 us start in 16 minutes. The delay sits inside ddt() as a
   charge, and the same run takes about 23 s.

9. Two-tone bench
-----------------

9.1 A varying time step made false IM3
   With the step chosen by trtol=1 and capped at 1 ns, IM3 at -40 dBm per
   tone read -58.6 dBm against -92.8 dBm with a fixed 5 ps step, and a
   10 ps cap still read 16 dB high. The two-tone deck holds the step at
   2.5 ps for the whole run, and the slope check refuses products that
   grow like the tones.

9.2 The kit's compiled models not found
   The kit's .spiceinit names its compiled models through PDK, and a shell
   that had PDK set to another kit left ngspice without the sg13 devices.
   The runner of the command benches sets PDK for every ngspice run.

9.3 No small-signal cubic term in the model's high range
   The first model's high-range output limit, x/(1 + (x/I)^4)^(1/4), has
   no cubic term, so IM3 in the high range rose with slopes of 2.6 to 5.2
   and the bench refused the fit at every corner. On the transistors the
   high-range IM3 sits 16.3 dB above the low range at -40 dBm for a 12 dB
   step, so the cascodes add a cubic term of their own. The limit now has
   a fitted cubic term (section 8.10 and the review of the model).

10. Wiring resistance of the drawn core
---------------------------------------

10.1 Gain and noise lost to the RF wiring
   The first drawn core was signed off on capacitance alone. With Magic's
   resistance extraction the high-range gain at typ fell from 26.68 to
   15.30 dB and the noise figure rose from 1.95 to 3.04 dB, because the
   output, drain and source paths carried 8 to 25 ohm and each gate path
   18 to 26 ohm. The RF wiring was redrawn on wide stacked metal, and both
   sign-off netlists now carry the resistance.

10.2 Gate-edge capacitance counted twice
   At pre_layout = 1 the kit's model already holds the gate-edge fringe,
   and Magic's capacitors from each gate to its own drain and source added
   it again (Cgg 204.5 fF against 197.2 fF in make m1y). The merge drops
   Magic's capacitors between a merged device's gate net and its own drain
   and source nets.

10.3 Junction areas split evenly between drain and source
   Magic names a finger's drain and source in its own order, so the first
   merge gave every device ad = as. Areas are now summed by the schematic
   terminal that each finger's diffusion lies on.

10.4 Tie at the nearest finger
   Tying a merged device at the finger piece nearest the port always adds
   that finger's contact, about 10 ohm, so M1's source read 17.2 ohm
   instead of 7.6 ohm. The pieces of all fingers of a terminal are joined
   into one node instead.

10.5 Terminals on a single piece renamed
   The first rc merge renamed a terminal that lay on one piece only (port
   b became b__XMB_d), because only joined pieces were registered. The
   known-answer test of the rc merge caught it, and every piece is now
   registered.

10.6 Gate paths through single vias
   The first redraw hopped the gate stubs between Metal1 and Metal2
   through single via1s, and Magic counts about 9 ohm each, so 28 ohm lay
   between each Cin top plate and its M1 gate. Metal1 stubs landing
   through via arrays on Metal2 and Metal3 gate lines bring it to about
   4 ohm.

10.7 Gate stubs between the source strips
   Metal2 gate stubs run between the source strips added about 2 fF each
   of gate-to-source capacitance. Metal1 stubs, with the M1 strips
   crossing the gate straps on Metal3 only, take most of it back.

10.8 Overlapping via columns on the cascodes
   Letting the source and drain via1 columns overlap by 1 um brought M2's
   drain path under 1 ohm but added 9.6 fF between outp and casp. The
   columns are kept apart and M2 has its drains on the even stripes.

10.9 No TopVia1 in the Cn route
   A via fill on a fixed global grid left the 1.64 um TopMetal1 route of
   Cn without a TopVia1, so Cn was open and LVS failed. Via arrays are
   centred in each shape.

10.10 Gate lines one fF apart
   With gn on the lower line gp and gn differed by 2 fF. gp on the upper
   line, wider gn stubs and the gn line ending at its last stub bring them
   within 0.6 fF.

10.11 Shield gap moved the Cin stack onto its plate
   Widening the shield gaps to 2 um moved the Cin stack pad onto the Cin
   Metal5 plate, and LVS found gp shorted to inp. Cin's position is now
   computed from the guard ring, and the gaps stay at 1 um, because 2 um
   added 4.5 ohm of gate resistance to save 1.4 fF.

10.12 A thin tank strap that no gain row caught
   A 0.2 um join of the tank plates costs only about 2 dB of gain, because
   the edge spines give the tank current a second path. The planted fault
   is caught by the wiring row on the tank return instead.

10.13 Bias lines fed from one edge unbalanced the halves
   After the redraw the halves differed by 0.12 dB and 0.78 deg at typ
   with no mismatch. Matching drp and srcp to drn and srcn within 1 fF
   changed almost nothing. Setting single nets' resistors to 1 mohm in a
   copy of the netlist showed the cause: steer_b, labelled at one end, put
   more Metal2 in series with the far half's M4 gates. steer, steer_b and
   vcas are labelled on the axis, and the imbalance is 0.018 dB and
   0.006 deg.

10.14 Taller drn bus unbalanced the Cn routes
   The taller drn bus took more TopVia1 under one Cn route, and the routes
   differed by 0.45 ohm. Both routes land at the same height of their bus
   (0.074 ohm).

10.15 The model could not find M1 in the rc netlist
   The model's block runs look up each device by its nets, and in the rc
   netlist a device sits on pieces named NET__*. The lookup reads each
   piece as its net. The block runs then leave out the wiring resistance,
   which the joined circuit keeps, and model minus transistors reads
   0.20 dB at typ (0.05 dB on the capacitance-only netlist).

11. Benches and scripts
-----------------------

11.1 Wide-line run measured on the merged edge
   A 0.2 um line ending in a flush 0.6 um pad was flagged beside a
   neighbour 0.23 um away over 0.6 um, because the rule script took the
   width from the pad and the run along the whole merged edge. The run is
   measured only from the outline of the wide part.

11.2 Any P+ island counted as a substrate tie
   An island with no contact, or not on vss, satisfied LU.b in the rule
   script. Ties count only at contacts under Metal1 of the vss net, traced
   from the vss labels.

11.3 idd left out the reference
   The idd row includes the reference current, but the op bench read only
   i(vsup), about 0.1 mA low. A zero-volt probe at iref adds the current
   that the IP draws there.

11.4 make typ judged the wrong view
   make typ simulated the schematic core, which misses the pad rows by
   design, so a fresh machine exited 2 after 11 minutes. It runs the
   extracted core, and the schematic view and the single-range runs accept
   only the rows that cannot hold there.

11.5 Parallel layout builds loaded half-written PCell modules
   The planted faults of the core build the layout in three copies at
   once. The kit's PCell library preprocesses a module to one fixed file
   name in the temporary folder and deletes it after loading, so one build
   read or lost another's file, and a clean clone failed two fault builds.
   Four parallel builds failed once in twelve. Each KLayout run now gets a
   temporary folder of its own, and 24 parallel builds passed, each layout
   equal to a serial build of the earlier Makefile in KLayout's LayoutDiff.
