* chardrift operating-point deck: @{title}
* Filled by chardrift.char. For each input vector: supply currents (leakage) and the gate node of
* every PMOS (stress duty: a gate below VDD/2 counts as low).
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
.control
set num_threads=1
@{points}
.endc
.end
