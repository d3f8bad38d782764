* chardrift delay-versus-age deck: @{title}
* Filled by chardrift.plots. One copy of the cell per age and method, each its own subcircuit with
* its own dvt, input sources, load and fixture, all driven alike. Each output edge is one transient
* with a delay measure per copy, at the thresholds and step rule of delay.sp.
@{models}
.include "@{devices}"
.include "@{netlist}"
.temp @{temp}
.options nopage
VVPWR VPWR 0 @{vdd}
VVGND VGND 0 0
VVPB VPB 0 @{vdd}
VVNB VNB 0 0
@{copies}
.control
set num_threads=1
@{edges}
.endc
.end
