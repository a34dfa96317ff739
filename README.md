# lagstep-lna

lagstep-lna is a 2.4 GHz differential low-noise amplifier IP with two gain
ranges, for the receive path of a 2.4 GHz ISM-band direct-conversion
transceiver on IHP SG13G2. It uses sg13_lv devices only, runs from 1.08 to
1.32 V over -40 to 105 C, and drives the on-chip mixer input directly with no
output match. Every figure is untrimmed.

Each half is an inductively degenerated cascode. Beside the main cascode M2
sit a steering cascode M3, three times as wide, whose drain is on vdd, and a
tank cascode M4 of the same width, which drives the tank. The pin gsel turns
on M4 (high range) or M3 (low range), so the width on the cascode node is
the same in both ranges and the input stage and its match do not move. In
the low range three quarters of the signal current go to the supply, a
12 dB step.

## 1. Block diagram

The figure shows one half and the blocks shared by both.

```
                      vdd
                       |
                    Ld 3 nH (Q 10)
                       |
                       +---------- outp ---> mixer input
                       |     |
                     Ctank   +----------------+
                       |     |                |
            vcas ---| M2    steer_b ---| M4   |    steer ---| M3 --- vdd
                       |                |     |
                       +------ casp ----+-----+
                               |
                          Lis 0.4 nH
                               |
  inp --- Cin ---+--- M1 ------+ drp       Cn: M1 gate to the opposite drain
   (pad, Lg      |    |
    off chip)   Rfeed srcp
                 |    |
               vbias  Ls 1.6 nH
                      |
                     vss

  lna_bias:  iref (100 uA) -> vbias (M1 replica), vcas (cascode replica, PMOS follower)
  lna_gsel:  gsel -> steer, steer_b (output stages supplied from vcas)
  lna_decap: 20 pF between vdd and vss, half of it behind 10 ohm
```

## 2. Results

lna_core is drawn (layout/lna_core.py) and extracted with its wiring
resistance, and every row of the specification is judged with the
extracted core in place. The table gives each row at typ on the schematic
and on the extracted core, and the worst value over the four corners of
the sign-off configuration (typ; slow_hot, ss at 1.08 V and 105 C;
slow_cold, ss at 1.08 V and -40 C; fast_cold, ff at 1.32 V and -40 C).
Schematic figures come from `make typ VIEW=schematic`, run before the
redraw. Extracted and model figures come from `signoff run
signoff/lna.toml` of `make check` in a clean clone of the commit that
first carried the final layout. In that run the overload bench at
slow_cold ran out of its 30 minutes on a loaded machine and gave no value,
and the bench now has a longer allowance. The wider grid of
`make corners` is tabled in doc/corners.rst. That grid ran on the same
commit on a loaded machine, and the overload bench at ss_1v08_m40c,
ss_1v32_m40c and tt_1v08_m40c ran out of its 30 minutes there and gave no
value. Those three cells are marked FAIL, and they were not rerun with the
longer allowance the bench has now. The datasheet
(doc/datasheet.rst, written by `make datasheet`) gives every figure with
the run that made it.

| Figure | Specification | Typical, schematic | Typical, extracted | Typical, model | Worst of the four corners, extracted |
|---|---|---|---|---|---|
| High-range gain, 2.45 GHz, .ac | at least 15 dB | 26.8 dB | 26.54 dB | 26.73 dB | 24.28 dB, slow_hot |
| High-range gain, function bench from power-up | at least 15 dB | 26.7 dB | 26.30 dB | - | 23.79 dB, slow_hot |
| Gain step, 2.40 to 2.50 GHz | 12 +/- 2 dB | 11.65 to 12.26 dB | 11.75 to 12.17 dB | 11.92 dB at 2.45 GHz | 11.53 dB, slow_hot, and 12.43 dB, fast_cold |
| Sdd11, 2.40 to 2.50 GHz, high range | at most -9 dB | -12.5 dB | -16.9 dB | - | -13.8 dB, slow_hot |
| Sdd11, 2.40 to 2.50 GHz, low range | at most -9 dB | -12.2 dB | -16.9 dB | - | -13.8 dB, slow_hot |
| Noise figure, 2.45 GHz, high range | at most 4.5 dB | 2.13 dB | 2.05 dB | - | 2.46 dB, slow_hot |
| Settling after a gsel edge, 0.5 dB | at most 50 ns | 3.9 ns | 3.9 ns | - | 3.9 ns, typ |
| Least Rollett K, high / low range | above 1 | 11.8 / 180 | 9.55 / 79.8 | - | 8.81 / 76.0, fast_cold |
| Largest abs(delta), high / low range | below 1 | 0.984 / 0.985 | 0.985 / 0.984 | - | 0.987, slow_cold / 0.986, slow_hot |
| Supply current, reference included, high range | at most 9 mA | 7.57 mA | 7.44 mA | - | typical only binds |
| Input 1 dB compression, low range (stretch) | at least -18 dBm | -8.2 dBm | -8.1 dBm | - | -9.0 dBm, slow_cold |
| Model minus transistors, high-range gain, 2.45 GHz | at most 1 dB | - | - | 0.19 dB | 0.28 dB, slow_cold |
| Input third-order intercept, high range (stretch) | at least -10 dBm | - | see doc/linearity.rst | +1.8 dBm | -0.6 dBm, slow_hot (model) |

Twenty fixed-seed mismatch samples at typ with the extracted core keep the
high-range gain between 26.23 and 26.72 dB, the step between 11.67 and
12.23 dB and Sdd11 at or below -16.2 dB. The gain imbalance between the
halves is 0.09 dB and the phase imbalance 0.80 deg (3 sigma), against
0.018 dB and 0.006 deg with no mismatch. The rows of the project's own read
as follows, from the same run.

| Row | Limit | Typical, extracted | Worst of the four corners, extracted |
|---|---|---|---|
| .ac gain against the gain from Z-parameters | within 0.2 dB | 6e-8 dB | 3e-7 dB |
| Cascode node shift between ranges | within 10 mV | -0.33 mV | -0.42 mV, slow_hot |
| Least Vds minus Vdsat of M1 to M4 | at least 0.1 V | 0.184 V | 0.139 V, slow_hot (0.109 V on the grid's crossed corner, before the redraw) |
| Common-mode Rollett K, high / low range | above 1 | 1.60 / 2.07 | 1.47 / 1.83, fast_cold |
| Common-mode abs(delta), high / low range | below 1 | 0.988 / 0.989 | 0.989 / 0.990 |
| Sdd11 with 40 and 110 fF of pad metal, both ranges | at most -9 dB | see the grid | -10.49 dB, slow_hot, 110 fF |
| Sdd11 with 40 and 110 fF of pad metal and Lg 3 % low and high, both ranges | at most -9 dB | see the grid | -9.40 dB, slow_hot, 110 fF, Lg 3 % high |
| Peak supply current, either power-up order | at most 15 mA | 7.48 mA | 7.49 mA, fast_cold |
| Power-up time, supply ramp to idd within 1 % | at most 800 ns | 492 ns | 610 ns, slow_cold |
| Replica loop phase margin | at least 45 deg | 109 deg | 109 deg, slow_hot |
| Level-shift loop phase margin | at least 45 deg | 107 deg | 101 deg, fast_cold |
| Common-mode ringing 50 ns after a kick | at most -40 dB | -82.3 dB | -80.8 dB, fast_cold |
| Recovery after a +10 dBm, 50 ns overload | at most 300 ns | see the grid | see the grid |
| Model's high-range gain, 2.45 GHz | at least 15 dB | 26.73 dB | 24.56 dB, slow_hot |
| Model minus transistors, low-range gain | at most 1 dB | 0.22 dB | 0.26 dB, slow_cold |
| Model minus transistors, step | at most 0.5 dB | 0.027 dB | 0.075 dB, fast_cold |
| Least Re of the model's common-mode input impedance, 1 to 100 GHz | at least 0 ohm | 3.01 ohm | 2.96 ohm, slow_cold |
| Model's tone gain after power-up against its .ac gain | at most 0.2 dB | 0.010 dB | 0.035 dB, slow_hot |

The PDK rates sg13_lv devices to 1.6 V between any two terminals. Near
either compression point and in the +10 dBm overload case the cascodes
exceed it, so the compression and overload figures characterise the
circuit and are not a rated input level. No rated input level is given
until a run of the project's own sets one.

Every bench holds vss on an ideal ground, and the common-mode K and
abs(delta) rows hold only there. A bondwire in the ground return takes
common-mode K below 1, so vss needs a low-inductance ground.

The drawn core has rows of its own in signoff/lna_core.toml, on signoff's
per-finger rc extraction. Its wiring rows read 0.88 ohm for the worst RF
path (at most 1 ohm), 0.04 ohm between the halves (at most 0.2 ohm) and
0.19 ohm for the tank return (at most 1 ohm). `make wiring` prints every
path. Its gain row (at least 20 dB) holds at 25.4 dB at slow_hot, and its
Sdd11 rows at the pad ends are open (section 7).

The supply current includes the 100 uA reference that the IP draws at
iref, read by the op bench as the current into vdd plus the current into
iref. The schematic figure comes from `signoff sim signoff/lna.toml op
--corner typ --schematic`.

At 1.08 V and -40 or 105 C on ss the level-shift loop's gain stays below
one, and the bench reads 180 deg.

The schematic of lna_core carries no wire loads now that the layout carries
them. Its gates lack the 44 fF each that the extraction finds, so on the
schematic the match sits high and Sdd11 with 40 fF of pad metal reads
-7.3 dB, which misses the pad rows. `make typ VIEW=schematic` lists those
rows as expected misses. Every row holds on the extracted core.

Re Zin at the IP's input pins is 105 ohm per side at typ on the extracted
core (sp bench re_zin_ohm, same run). The pad capacitance and the off-chip Lg
transform it to the 50 ohm of the source.

The extracted capacitance of the core's nets is compared with the budget
of the plan in the next table (per side, from Magic's extraction of
build/gds/lna_core.gds). The nets over budget are held by the sizes of
the core, Ls (1.6 nH) and Cn (9.8 fF) among them.

| Net | Extracted, P / N | Budget | Difference between the halves |
|---|---|---|---|
| gp, gn | 43.6 / 44.2 fF | 10 fF | 0.58 fF |
| Gate to its own drain | 3.8 / 4.1 fF | 1 fF | 0.31 fF |
| outp, outn | 40.6 / 40.6 fF | 30 fF | 0.00 fF |
| drp, drn | 43.4 / 43.3 fF | 25 fF | 0.02 fF |
| casp, casn | 59.9 / 59.9 fF | 30 fF | 0.00 fF |

doc/extraction.rst gives the layout, the choice of the sign-off netlist,
the wiring resistance and these figures in full. The core measures
126.2 x 126.8 um.

## 3. Ports

The IP cell lna has the ports below.

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential RF input, through the pads and the off-chip Lg |
| outp, outn | output | differential output to the mixer input, with no output match |
| gsel | input | gain range, high range when at vdd and low range when at vss |
| iref | input | 100 uA reference current, fed into the pin from a source at vdd |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |

## 4. Use

PDK_ROOT must name the folder that holds the kit ihp-sg13g2. Two commands
cover normal use:

```
make typ              # every bench of signoff/lna.toml at typ, extracted core
make check            # pytest, then signoff run on every configuration in signoff/
```

Both set up what they need on a fresh machine. They write the xschem
netlists into build/netlist/, install the Python packages of
requirements.txt into build/venv, which the measurement steps and the tests
use, and draw and extract the core (build/gds/, build/pex/).

`make typ` simulates what is signed off. It builds the core and its
extraction first, runs every bench at typ on the extracted core with the
other blocks on their schematics, and ends with status 0 when every row
holds. It runs on to the last bench when a bench fails, then names the
benches that failed or missed rows. Each bench's runs and output are kept
in build/typ/extracted/ (build/typ/schematic/ for the schematic view).

`make typ VIEW=schematic` runs the schematic of every cell instead. The
schematic core has no wire loads, so its match sits high, and the rows
sdd11_high_pad, sdd11_low_pad, sdd11_high_pad_lg and sdd11_low_pad_lg miss
at 40 fF of pad metal. These misses are printed as expected ones. The run
ends with status 0 when no other row misses and every bench runs.

`make typ RANGE=low` and `make typ RANGE=high` set the range of the noise
and function benches. The sp, op, gsel and cm_kick benches cover both
ranges, p1db runs in the low range and overload in the high range. Every
bench names its figures for the range that was run (gain_low_db,
nf_low_db), so in the low range the rows on gain_high_db and nf_high_db
report no value rather than a wrong one. Such rows are printed as not
judged in that run, and the run ends with status 0 when every other row
holds.

The other targets are listed below.

| Target | Result |
|---|---|
| make netlist | xschem netlists of the cells in build/netlist/ |
| make venv | the Python environment in build/venv |
| make corners | every bench over process, supply and temperature, and the mismatch run, tabled in doc/corners.rst |
| make core | the drawn core, build/gds/lna_core.gds |
| make extracted | Magic's extraction and the sign-off netlist build/pex/lna_core.spice |
| make pex | the drawn core extracted, then every bench at typ on it, stopping at the first failure |
| make rules | the project's own LU.b and wide-line spacing checks on the drawn core |
| make m1y | Y-parameters of one M1 in four netlist forms |
| make png | doc/lna_core_layout.png from the GDS |
| make model | block runs, fit and compile of the behavioural model at typ, and its gain against the transistors' |
| make iip3 | two-tone IIP3 of both ranges on the model at the four corners and on the transistors at typ, with P1dB beside it, in doc/linearity.rst and build/iip3/iip3.json |
| make datasheet | doc/datasheet.rst and its plots, from the latest sign-off run, grid, extraction and two-tone record |
| make clean | removes build/ |

`make -j 4 corners` runs twelve combinations of ss, tt and ff with 1.08 and
1.32 V and -40 and 105 C, two combinations that cross the passives against
the transistors (ss, 1.08 V, 105 C with best-case passives, and ff, 1.32 V,
-40 C with worst-case passives), typ, and a fixed-seed mismatch run of the
sp bench at typ. Worst-case passives go with ss, best-case with ff and
typical with tt. The two crossed corners are defined in corners/lna.toml,
which includes signoff/lna.toml, so CI does not run them. Each combination
runs in a folder of its own under build/corners/, and the table generator
stops with an error when a run is missing or cannot be read.

Every transient bench starts its tone, edges or kick at settle_time (1 us
after the supply ramp starts). The supply current is then within 1% of its
final value at every corner, 612 ns after the start of the ramp at the
slowest combination (ss_1v08_m40c), and the bias_settled row holds the op
bench's powerup_ns below 800 ns.

signoff/lna.toml names the drawn core, so `make typ`, `make pex` and
`signoff run` simulate the extracted core.

`make rules` counts a substrate tie only where a contact on P+ active
outside a well lies under Metal1 of the net labelled vss. That net is
traced through the vias from every vss label on any metal of the top cell,
and a layout with ties but no vss label fails the check. The wide-line
spacing rules take the run only where a pair of edges runs beside the part
of a line that is wider than the rule's width.

## 5. Bench surroundings

Every bench uses the surroundings in benches/board.spice, listed below.
The plain decks include it through benches/common.spice after the top
cell, and the command benches (model, iip3) include it after the IP they
simulate, on transistors or on the model.

| Item | Value |
|---|---|
| Source | 100 ohm differential, noiseless resistors, the 290 K source noise added in the measurement |
| Lg | 9.85 nH off chip, Q = 30 at 2.45 GHz |
| Input bondwire | 1 nH and 0.2 ohm per side |
| Input pad | kit 2 kV ESD diodes to vdd and vss (about 60 fF) and 90 fF of pad metal per side |
| Mixer load | 200 fF cap_cmim per side to vss and 2 kohm rppd across outp and outn |
| Supply | through 1 nH and 0.2 ohm, ramped from 0 in 20 ns |
| Ground | vss on an ideal ground, with no bondwire. The common-mode K and abs(delta) rows hold only there, so vss needs a low-inductance ground. |
| Reference | 100 uA from a PMOS mirror on its own 1.2 V supply into iref, so iref can rise no higher than that supply |
| gsel | 0 to vdd through 1 kohm, 100 ps edges |

The match holds with a range of pad capacitance. With 40 to 110 fF of pad
metal per side (100 to 170 fF with the ESD pair) Sdd11 stays at or below
-10.6 dB over the corner grid in both ranges, and the rows sdd11_high_pad
and sdd11_low_pad hold it at -9 dB in CI. The rows sdd11_high_pad_lg and
sdd11_low_pad_lg add a 3 % tolerance of Lg (lg_tolerance 0.97 and 1.03 in
benches/board.spice) at both pad ends. At typ on the extracted core the
worst of them is -10.24 dB in the high range and -10.01 dB in the low
range, both with 40 fF and Lg 3 % low (`signoff sim signoff/lna.toml sp
--corner typ`). The grid has not been run with the tolerance. A pad
outside that range needs Lg retuned.

## 6. Tools

The project needs the tools below, all installed on the machine.

| Tool | Use |
|---|---|
| IHP SG13G2 PDK (ihp-sg13g2 under PDK_ROOT) | device models, xschem symbols |
| ngspice 45 | every bench |
| xschem | netlists of the cells |
| KLayout | the core layout from the PDK's PCells, and its picture |
| Magic and Netgen | extraction and LVS, run by signoff |
| Python 3 with numpy, scipy, scikit-rf, klayout, matplotlib, pytest | the measurement package lagstep_lna, the model's fit, the datasheet, the layout rule script and the tests |
| OpenVAF | the behavioural model, compiled at each corner by the model and iip3 benches |
| signoff | the project's sign-off |

`signoff run` decides. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands on the
pending list.

## 7. Pending

signoff/pending lists every row not yet met and every part not yet built,
and CI prints it. Only lna_core is drawn. The blocks lna_bias, lna_gsel
and lna_decap are not drawn, so every bench simulates them as their
schematics, and each stands on the list under its cell name. Every row of
the specification holds with the extracted core in place.

Two rows of the project's own on the per-finger bracket of
signoff/lna_core.toml are not met. Its Sdd11 at the pad ends reads -8.84 dB
(high range) and -8.66 dB (low range) at fast_cold with 40 fF of pad
metal, against -9 dB. The merged netlist that signs off the specification
holds the same rows with Lg 3 % low and high. Three attempts on Lg are
recorded in doc/design_review.rst, section 5.1. A wider match window needs
a lower input Q, that is a wider M1.

The list also holds three open findings of the review of the behavioural
model (doc/design_review.rst, section 4), as follows.

- The model's IIP3 reads 2.9 dB (high range) and 1.9 dB (low range) above
  the transistors' at typ, because M1 has no vds terms.
- M1's polynomial is used past its fitted range above -10 dBm.
- The model's range lag settles 1.6 to 1.7 times slower than the
  transistors after a gsel edge at typ (4.7 and 6.2 ns in a probe of the
  model against 2.8 and 4.0 ns in the gsel bench).
