# Release for the check tests; UCAL_CHECK_CASES is set by the tests to this folder.

[kit]
name = "asap7"
netlist = "$UCAL_CHECK_CASES/{kit}_{flavour}.sp"
osdi = "$UCAL_CHECK_CASES/bsimcmg.osdi"
lef = "$UCAL_CHECK_CASES/{kit}_{flavour}.lef"
flavours = { R = "RVT", L = "LVT" }

[corner.tt]
models = "$UCAL_CHECK_CASES/tt.pm"
header = "$UCAL_CHECK_CASES/shipped_{vt}.lib"

[grid]
slews_ps = [5, 10, 20]
loads = 2
max_capacitance_step = 1

[[cell]]
name = "INVx1_ASAP7_75t_R"
first_load_ff = 0.5
