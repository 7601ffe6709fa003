# AOI22 whose min path, A1 rising to Y falling, gets faster at end of life
top = "hold_aoi22"
verilog = ["hold_aoi22.v"]
slew_ps = 20
