* chardrift delay, slew and energy deck: @{title}
* Filled by chardrift.char. Input: a straight ramp whose 20-80% time is the table slew (full ramp
* slew/0.6). Delay at 50% of VDD in and out; output slew 20-80%; supply charge over the window.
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
.control
set num_threads=1
@{points}
.endc
.end
