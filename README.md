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
               vbias  Ls 1 nH
                      |
                     vss

  lna_bias:  iref (100 uA) -> vbias (M1 replica), vcas (cascode replica, PMOS follower)
  lna_gsel:  gsel -> steer, steer_b (output stages supplied from vcas)
  lna_decap: 20 pF between vdd and vss, half of it behind 10 ohm
```

## 2. Results

The figures below are from `signoff run signoff/lna.toml` on the schematic
netlists, with the surroundings of section 4. Each is labelled schematic,
because no layout has been drawn yet. The typical corner is tt, 1.2 V, 27 C.
The worst corner is the worst of typ, slow_hot, slow_cold and fast_cold.

| Figure | Specification | Typical (schematic) | Worst corner (schematic) |
|---|---|---|---|
| High-range gain, 2.45 GHz, .ac | at least 15 dB | 27.8 dB | 25.8 dB, slow_hot |
| High-range gain, function bench from power-up | at least 15 dB | 27.4 dB | 24.9 dB, slow_hot |
| Gain step, 2.40 to 2.50 GHz | 12 +/- 2 dB | 11.52 to 12.12 dB | 11.23 dB, slow_hot, and 12.49 dB, fast_cold |
| Sdd11, 2.40 to 2.50 GHz, high range | at most -9 dB | -17.1 dB | -13.9 dB, slow_hot |
| Sdd11, 2.40 to 2.50 GHz, low range | at most -9 dB | -16.6 dB | -13.7 dB, slow_hot |
| Noise figure, 2.45 GHz, high range | at most 4.5 dB | 2.03 dB | 2.40 dB, slow_hot |
| Settling after a gsel edge, 0.5 dB | at most 50 ns | 3.8 ns | 5.3 ns, slow_cold |
| Rollett K, 0.1 to 10 GHz, high / low | above 1 | 14.4 / 218 | 14.1 / 209, slow_hot |
| abs(delta), 0.1 to 10 GHz, high / low | below 1 | 0.983 / 0.985 | 0.986, slow_cold / 0.987, slow_hot |
| Supply current, high range | at most 9 mA | 6.38 mA | (typical only) |
| Input 1 dB compression, low range (stretch) | at least -18 dBm | -7.9 dBm | -8.5 dBm, fast_cold |
| Gain imbalance, 3 sigma of 20 samples (reported) | | 0.12 dB | |
| Phase imbalance, 3 sigma of 20 samples (reported) | | 0.69 deg | |

Twenty fixed-seed mismatch samples at typ keep the high-range gain between
27.5 and 28.2 dB, the step between 11.46 and 12.17 dB and Sdd11 at or below
-16.5 dB. The rows of the project's own, which guard faults found in review,
read as follows at the worst corner.

| Row | Limit | Worst corner (schematic) |
|---|---|---|
| .ac gain against the gain from Z-parameters | within 0.2 dB | 2e-8 dB |
| Cascode node shift between ranges | within 10 mV | 6.9 mV, slow_hot |
| Least Vds minus Vdsat of M1 to M4 | at least 0.1 V | 0.159 V, slow_cold |
| Common-mode Rollett K, high / low range | above 1 | 1.19 / 1.41, fast_cold |
| Common-mode abs(delta), high / low range | below 1 | 0.989 / 0.991, slow_cold |

The gsel bench prints the nets behind the settling time. At typ vcas dips by
26 mV on an edge, the cascode node steps by 1.0 mV between ranges, and
10 ns after each edge steer and steer_b still sit 17 mV below their final
level because they follow vcas. The gain is within 0.5 dB after 3.8 ns all
the same (5.3 ns at slow_cold).

Re Zin at the IP's input pins is 106 ohm per side at typ (sp bench
re_zin_ohm). The pad capacitance and the off-chip Lg transform it to the
50 ohm of the source.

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
make typ              # every bench of signoff/lna.toml at typ
make check            # pytest, then signoff run on every configuration in signoff/
```

Both set up what they need on a fresh machine. They write the xschem
netlists into build/netlist/ and install the Python packages of
requirements.txt into build/venv, which the measurement steps and the tests
use.

`make typ` runs on to the last bench when a bench fails and then names the
benches whose rows were missed or not measured. `make typ RANGE=low` and
`make typ RANGE=high` set the range of the noise and function benches. The
sp, op, gsel and cm_kick benches cover both ranges, p1db runs in the low
range and overload in the high range. Every bench names its figures for
the range that was run (gain_low_db, nf_low_db), so in the low range the
rows on gain_high_db and nf_high_db report no value rather than a wrong one.

The other targets are listed below.

| Target | Result |
|---|---|
| make netlist | xschem netlists of the cells in build/netlist/ |
| make venv | the Python environment in build/venv |
| make corners | every bench over process, supply and temperature, and the mismatch run, tabled in doc/corners.rst |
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
final value at every corner, 605 ns after the end of the ramp at the slowest
(slow_cold), which the bias_settled row holds below 700 ns.

## 5. Bench surroundings

Every bench uses the surroundings in benches/common.spice, listed below.

| Item | Value |
|---|---|
| Source | 100 ohm differential, noiseless resistors, the 290 K source noise added in the measurement |
| Lg | 9.85 nH off chip, Q = 30 at 2.45 GHz |
| Input bondwire | 1 nH and 0.2 ohm per side |
| Input pad | kit 2 kV ESD diodes to vdd and vss (about 60 fF) and 90 fF of pad metal per side |
| Mixer load | 200 fF cap_cmim per side to vss and 2 kohm rppd across outp and outn |
| Supply | through 1 nH and 0.2 ohm, ramped from 0 in 20 ns |
| Reference | 100 uA from vdd into iref, with 1 Mohm and 0.2 pF across the source |
| gsel | 0 to vdd through 1 kohm, 100 ps edges |

The match holds with a range of pad capacitance. With 40 to 110 fF of pad
metal per side (100 to 170 fF with the ESD pair) Sdd11 stays at or below
-10.5 dB at slow_hot and fast_cold in both ranges (runs:
`signoff sim signoff/lna.toml sp --corner slow_hot --samples 0 --at cpad=40f,110f`
and the same at fast_cold). A pad outside that range needs Lg retuned.

## 6. Tools

The project needs the tools below, all installed on the machine.

| Tool | Use |
|---|---|
| IHP SG13G2 PDK (ihp-sg13g2 under PDK_ROOT) | device models, xschem symbols |
| ngspice 45 | every bench |
| xschem | netlists of the cells |
| Python 3 with numpy, scipy, scikit-rf, pytest | the measurement package lagstep_lna and its tests |
| OpenVAF | the behavioural model, once it is built |
| signoff | the project's sign-off |

`signoff run` decides. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands on the
pending list.

## 7. Pending

signoff/pending lists every row not yet met and every part not yet built,
and CI prints it. At present it holds the model agreement row (no model
yet), the IIP3 bench, the drawn core and its extraction, the project's own
layout rule scripts, the datasheet, make corners, the crossing runs, the
faults that wait for the model and the layout, and the common-mode kick
transient of the joined circuit.
