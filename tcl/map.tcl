# Yosys (yosys -c): map $DESIGN (top $TOP) to the library $LIB and write $NETLIST. A design of library
# cells only ($STRUCTURAL = 1) is linked, not synthesised.
yosys read_liberty -lib $::env(LIB)
yosys read_verilog $::env(DESIGN)
if {$::env(STRUCTURAL)} {
    yosys hierarchy -check -top $::env(TOP)
} else {
    yosys synth -flatten -top $::env(TOP)
    yosys abc -liberty $::env(LIB)
    yosys opt_clean
    yosys hierarchy -check -top $::env(TOP)
}
yosys stat -liberty $::env(LIB)
yosys write_verilog -noattr -noexpr $::env(NETLIST)
