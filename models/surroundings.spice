* ============================================================================
* surroundings.spice  mixer input load and RF input pad
* ============================================================================

* ----------------------------------------------------------------------------
* Mixer input, per side 200 fF and 2 kohm across the pair
* ----------------------------------------------------------------------------
.subckt mixer_load outp outn vss
XCp outp vss      cap_cmim w=11.5u l=11.5u m=1      $ 200 fF gate load per side
XCn outn vss      cap_cmim w=11.5u l=11.5u m=1
XR  outp outn vss rppd w=1u l=7.45u m=1 b=0        $ 2 kohm switch-on resistance
.ends mixer_load

* ----------------------------------------------------------------------------
* RF input pad with its ESD pair
* ----------------------------------------------------------------------------
* About 150 fF per side in all: 60 fF of junction in the two 2 kV diodes and
* 90 fF of pad metal by default. The diodes' series resistance is the pad's
* loss.
.subckt rf_pad pad vdd vss metal=90f
XDup   vdd pad vss diodevdd_2kv
XDdown vdd pad vss diodevss_2kv
XCpad  pad vss     cparasitic c={metal}
.ends rf_pad
