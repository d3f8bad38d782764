# OpenSTA: the SDF of $NETLIST (top $TOP) on the library $LIB, every input driven by a ramp of $SLEW ns
# and every output loaded by $LOAD pF. -include_typ fills the typical slot of each triple, which Icarus
# takes unless it is run with -Tmin or -Tmax; OpenSTA writes it as the midpoint of min and max.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
set_input_transition $::env(SLEW) [all_inputs]
set_load $::env(LOAD) [all_outputs]
write_sdf -include_typ -no_timestamp -no_version -digits 6 $::env(SDF)
