# OpenSTA: arrival at cout from b[0] on the mapped adder8, with one library at a time.
# LIB=<library> NETLIST=<out/sheet/<view>/adder8.v> sta -no_init -exit bench/pairing.tcl
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design adder8
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
report_checks -from [get_ports {b[0]}] -to [get_ports cout] -unconstrained -digits 4 -format end
