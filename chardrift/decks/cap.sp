* chardrift input capacitance deck: @{title}
* Filled by chardrift.char. The pin is ramped over the slew with the output loaded, once in each side
* state of the other inputs; capacitance is the charge the pin's source delivers over the whole swing
* divided by VDD.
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
@{loads}
.control
set num_threads=1
@{points}
.endc
.end
