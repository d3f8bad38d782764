# OpenSTA: slew and capacitance of the bus net of bus_einvp.v; the library comes from $::env(LIB).
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design bus_einvp
set_input_transition $::env(SLEW) [all_inputs]
set_load $::env(LOAD) [get_ports y]

puts "bus_slew [get_property [get_pins u_rcv/A] slew_max_rise] [get_property [get_pins u_rcv/A] slew_max_fall]"
report_net -digits 6 bus
