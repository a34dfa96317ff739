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
* common_cap. Terminated is 25 ohm of common mode. Shorted cancels the legs
* with -25 ohm, so the common mode sees 0 ohm. Open floats the centre, and
* the kick reaches it only through 0.2 pF of source capacitance to the board.
.param common_ohm = 1m
.param common_cap = 1a
Rsrcp    centre rfp    50
Rsrcn    centre rfn    50
Rcommon  kick   centre {common_ohm}
Ccommon  kick   centre {common_cap}

* 10 mV for 100 ps at half height, 20 ps edges
Vkick    kick   0 dc 0 pulse(0 10m {settle_time} 20p 20p 80p 1)

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
.options method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
save v(outp) v(outn) v(kick)
let stop = settle + 70n
foreach range high low
  foreach case terminated shorted open
    if $range = high
      alterparam gsel = 1
    else
      alterparam gsel = 0
    end
    if $case = terminated
      alterparam common_ohm = 1m
      alterparam common_cap = 1a
    end
    if $case = shorted
      alterparam common_ohm = -25
      alterparam common_cap = 1a
    end
    if $case = open
      alterparam common_ohm = 1g
      alterparam common_cap = 0.2p
    end
    reset
    tran 10p $&stop 0 1n
    let common = (v(outp) + v(outn)) / 2
    wrdata cm_kick_{$range}_{$case}.txt common v(kick)
    destroy all
  end
end
.endc
.end
