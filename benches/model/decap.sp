lna model decap bench: admittance of the supply decoupling

* ============================================================================
* decap.sp  lna_decap alone between a driven vdd and ground
* ============================================================================
* devices.spice is written by the model command and holds the kit header and
* the netlist under test.
.include devices.spice

Vd  vd 0 dc 0 ac 1
Xd  vd 0 lna_decap

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* The current into the decap is the negative of i(Vd).
.control
set num_threads=1
ac dec 10 10meg 20g
let y_decap = -i(vd)
wrdata decap_y.txt y_decap
.endc
.end
