* ============================================================================
* common.spice  surroundings shared by every bench
* ============================================================================
* Command benches include board.spice alone, after their own copy of the
* top cell, because signoff gives them the blocks in $SIGNOFF_NETLIST.
.include build/netlist/lna.spice
.include benches/board.spice
