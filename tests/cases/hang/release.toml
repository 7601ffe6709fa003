# The kit cell whose aged view hung in every transient deck, on a small grid: two slews and three loads.

[kit]
name = "asap7"
netlist = "$PDK_ROOT/{kit}/netlist/asap7sc7p5t_28_{flavour}.sp"
osdi = "$PDK_ROOT/{kit}/models/osdi/bsimcmg.osdi"
lef = "$FLOW_HOME/platforms/{kit}/lef/asap7sc7p5t_28_{flavour}_1x_220121a.lef"
flavours = { R = "RVT", L = "LVT", SL = "SLVT" }

# Supply and temperature come from the shipped header's nom_voltage and nom_temperature.
[corner.tt]
models = "$PDK_ROOT/{kit}/models/ngspice/7nm_TT.pm"
header = "$FLOW_HOME/platforms/{kit}/lib/NLDM/asap7sc7p5t_SIMPLE_{vt}_TT_nldm_211120.lib.gz"

[grid]
slews_ps = [5, 40]
loads = 3
max_capacitance_step = 2

[[cell]]
name = "BUFx4_ASAP7_75t_L"
first_load_ff = 2.88
