# The renew case of the pending list: two cells of the release build, and the kit's files where the release finds them.

[kit]
name = "asap7"
netlist = "$PDK_ROOT/{kit}/netlist/asap7sc7p5t_28_{flavour}.sp"
osdi = "$PDK_ROOT/{kit}/models/osdi/bsimcmg.osdi"
lef = "$FLOW_HOME/platforms/{kit}/lef/asap7sc7p5t_28_{flavour}_1x_220121a.lef"
flavours = { R = "RVT", L = "LVT", SL = "SLVT" }

[corner.tt]
models = "$PDK_ROOT/{kit}/models/ngspice/7nm_TT.pm"
header = "$FLOW_HOME/platforms/{kit}/lib/NLDM/asap7sc7p5t_SIMPLE_{vt}_TT_nldm_211120.lib.gz"

[grid]
slews_ps = [5, 10, 20, 40, 80, 160, 320]
loads = 8
max_capacitance_step = 7

[[cell]]
name = "INVx1_ASAP7_75t_R"
first_load_ff = 0.72

[[cell]]
name = "NAND2xp5_ASAP7_75t_R"
first_load_ff = 0.36
