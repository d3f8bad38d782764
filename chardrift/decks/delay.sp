* chardrift delay, slew and energy deck: @{title}
* Filled by chardrift.char. Input: a straight ramp whose time between the header's slew thresholds
* is the table slew times slew_derate_from_library. Delay between the header's input and output
* thresholds; output slew between its slew thresholds; supply charge over the window. The fixture
* line: `.ic` for an enable arc (the output starts at the other rail), an ideal source holding the
* output for a disable arc.
* One ngspice process sweeps its points with alter; one thread.
@{models}
.include "@{devices}"
.include "@{netlist}"
.temp @{temp}
.options nopage
VVPWR VPWR 0 @{vdd}
VVGND VGND 0 0
VVPB VPB 0 @{vdd}
VVNB VNB 0 0
@{sources}
XDUT @{ports} @{cell}
CLOAD @{out} 0 1f
@{fixture}
.control
set num_threads=1
@{points}
.endc
.end
