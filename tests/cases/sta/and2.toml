# NAND2xp5 and INVx1, the support cells alone
top = "and2"
verilog = ["and2.v"]
slew_ps = 40
