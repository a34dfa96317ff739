* ============================================================================
* inductors.spice  lumped inductor model, Q set at 2.45 GHz
* ============================================================================
* The kit has no inductor model. An inductor is an ideal L with the series
* resistance that gives quality factor q at 2.45 GHz, and 2.5 fF per nH from
* each end to the substrate. The resistance makes thermal noise at the
* circuit temperature. On-chip spirals use q = 10, the off-chip Lg q = 30.

.subckt ind_q a b sub l=1n q=10
.param series_resistance = {2*3.14159265*2.45e9*l/q}
.param end_capacitance   = {2.5e-15*l/1e-9}
Lcore a   mid {l}
Rloss mid b   {series_resistance}
Ca    a   sub {end_capacitance}
Cb    b   sub {end_capacitance}
.ends ind_q
