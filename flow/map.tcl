# Yosys (yosys -c): map one design onto one Liberty library with ABC.
# ucal downstream writes the run's set lines above this text: ucal_verilog, ucal_top, ucal_liberty, ucal_netlist.
yosys -import

# read and flatten
foreach source $ucal_verilog {
    read_verilog -sv $source
}
hierarchy -check -top $ucal_top
# Without flattening ABC maps each module alone, and a ripple adder doubles in cells and arrival.
synth -flatten -top $ucal_top

# map and write
# No stat here: after flattening it counts $scopeinfo cells that the netlist does not hold, so ucal counts cells from
# the written netlist.
abc -liberty $ucal_liberty
opt_clean -purge
write_verilog -noattr $ucal_netlist
