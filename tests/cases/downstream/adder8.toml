# Ripple-carry adder whose carry chain sets the max path
top = "adder8"
verilog = ["adder8.v"]
slew_ps = 20
