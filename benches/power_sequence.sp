lna power-sequence bench: supply and reference in either order

* ============================================================================
* power_sequence.sp  peak supply current at power-up
* ============================================================================
.include benches/common.spice
.include benches/source.spice

Vemf emfp 0 dc 0

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* Three orders, each with a 20 ns and a 100 us supply ramp. The later of
* supply and reference starts 1 us after the other, and the reference supply
* always ramps in ramp_time.
.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vsup)
set peak_idd = 0

foreach slow 0 1
  foreach order 1 2 3
    let lag = 1u
    let tsupply = 0
    let treference = 0
    set label = together
    if $order = 1
      let tsupply = lag
      set label = reference_first
    end
    if $order = 3
      let treference = lag
      set label = supply_first
    end
    let ramp = 20n
    set speed = fast
    if $slow = 1
      let ramp = 100u
      set speed = slow
    end
    alterparam tsupply = $&tsupply
    alterparam treference = $&treference
    alterparam tsupply_ramp = $&ramp
    reset

    let stop = lag + ramp + 2u
    let step = min(ramp / 40, 50n)
    tran 0.1n $&stop 0 $&step
    let idd_ma = -i(vsup) * 1000
    meas tran peak_run max idd_ma
    echo "peak_idd_{$label}_{$speed}_ma = $&peak_run mA"
    if peak_run > $peak_idd
      set peak_idd = $&peak_run
    end
  end
end

echo "peak_idd_ma = $peak_idd mA"
.endc
.end
