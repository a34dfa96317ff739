** probe test case: a top cell and its bias block, in the xschem netlist form
.subckt lna inp outp iref vdd vss
xcore inp outp vbias vcas vdd vss lna_core
xbias iref vbias vcas vdd vss lna_bias
.ends
