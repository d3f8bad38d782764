* chardrift operating-point deck: @{title}
* Filled by chardrift.char. For each input vector: supply currents (leakage) and the voltage of
* every net of the cell (stress duty: a PMOS is stressed when its Vgs is at most -VDD/2).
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
