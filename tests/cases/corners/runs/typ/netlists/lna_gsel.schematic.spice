* schematic netlist stand-in for the table tests
