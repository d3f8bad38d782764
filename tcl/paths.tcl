# OpenSTA: the paths of $NETLIST (top $TOP) on $LIB, every input driven by a $SLEW ns ramp and every output
# loaded by $LOAD pF, longest first: $COUNT of them, or with $FROM set the one path from $FROM ($EDGE)
# through the pins $THROUGH to $TO.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
set_input_transition $::env(SLEW) [all_inputs]
set_load $::env(LOAD) [all_outputs]
if {$::env(FROM) eq ""} {
    report_checks -unconstrained -group_path_count $::env(COUNT) -endpoint_path_count $::env(COUNT) \
        -fields {slew cap input_pins} -digits 6 -format full
} else {
    set through {}
    foreach pin $::env(THROUGH) {
        lappend through -through [get_pins $pin]
    }
    report_checks -unconstrained -$::env(EDGE)_from [get_ports $::env(FROM)] {*}$through \
        -to [get_ports $::env(TO)] -fields {slew cap input_pins} -digits 6 -format full
}
