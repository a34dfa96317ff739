lna cm_kick bench: common-mode kick on both inputs, three source terminations

* ============================================================================
* cm_kick.sp  common-mode ringing of the joined circuit
* ============================================================================
.include benches/common.spice

* ----------------------------------------------------------------------------
* Source with its common mode terminated, shorted or open
* ----------------------------------------------------------------------------
* Each leg is 50 ohm from the source centre, so the differential source is
* 100 ohm in every case. The centre reaches the kick through common_ohm and
* common_cap. Terminated is 25 ohm of common mode. Shorted nearly cancels
* the legs with -24 ohm, so the common mode sees 1 ohm (at 0 ohm the input
* nodes sit on an ideal source and the step collapses). Open floats the
* centre, and the kick reaches it only through 0.2 pF of source capacitance
* to the board.
.param common_ohm = 1m
.param common_cap = 1a
Rsrcp    centre rfp    50
Rsrcn    centre rfn    50
Rcommon  kick   centre {common_ohm}
Ccommon  kick   centre {common_cap}

* 10 mV for 100 ps at half height, 20 ps edges
Vkick    kick   0 dc 0 pulse(0 10m {settle_time} 20p 20p 80p 1)

* ----------------------------------------------------------------------------
* Step keeper
* ----------------------------------------------------------------------------
* ngspice cannot lower tmax during a run, and after the kick the quiet
* circuit would let the step grow past 100 ps. This source and capacitor,
* joined to nothing else, hold the step near 7 ps from 20 ns before the
* kick, as a tone does in the other transient benches.
Vkeeper  keeper 0 dc 0 sin(0 1 2.45G {settle_time - 20n})
Ckeeper  keeper 0 1p

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.options method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
save v(outp) v(outn) v(kick)
let stop = settle + 75n
foreach level 1 0
  foreach case 1 2 3
    alterparam gsel = $level
    set range = low
    if $level = 1
      set range = high
    end
    if $case = 1
      set name = terminated
      alterparam common_ohm = 1m
      alterparam common_cap = 1a
    end
    if $case = 2
      set name = shorted
      alterparam common_ohm = -24
      alterparam common_cap = 1a
    end
    if $case = 3
      set name = open
      alterparam common_ohm = 1g
      alterparam common_cap = 0.2p
    end
    reset
    tran 10p $&stop 0 1n
    let common = (v(outp) + v(outn)) / 2
    wrdata cm_kick_{$range}_{$name}.txt common v(kick)
    destroy all
  end
end
.endc
.end
