# OpenSTA: the one path of $NETLIST (top $TOP) on $LIB from $FROM ($EDGE) through the pins and edges
# $THROUGH ("pin rise pin fall ...") to $TO ($END_EDGE), every input driven by a $SLEW ns ramp and every
# output loaded by $LOAD pF, as tcl/sdf.tcl writes the SDF.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
set_input_transition $::env(SLEW) [all_inputs]
set_load $::env(LOAD) [all_outputs]
set through {}
foreach {pin edge} $::env(THROUGH) {
    lappend through -${edge}_through [get_pins $pin]
}
# The report goes to a file of its own, so that no banner or log line can be read as part of it.
report_checks -unconstrained -$::env(EDGE)_from [get_ports $::env(FROM)] {*}$through \
    -$::env(END_EDGE)_to [get_ports $::env(TO)] -fields {slew cap input_pins} -digits 6 -format full \
    > $::env(REPORT)
