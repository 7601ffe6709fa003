# MAJIxp5 driven at the slowest slew, where its min path stage delay is near or below zero
top = "slow_maji"
verilog = ["slow_maji.v"]
slew_ps = 320
