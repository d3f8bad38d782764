# OpenSTA: read the library $LIB, the mapped netlist $NETLIST (top $TOP) and its SDF $SDF back; the check
# fails on any warning or error in this log.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_sdf $::env(SDF)
report_annotated_delay
puts "SDF READ"
