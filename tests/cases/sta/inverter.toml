# one INVx1 between two ports
top = "inverter"
verilog = ["inverter.v"]
slew_ps = 20
