# Written by `ucal stress derive --name eol --pmos 0.05 --nmos 0 -o tests/cases/hang/eol.toml` from a DC operating point of each fresh netlist at its held state.
# Each listed PMOS has its source (the higher channel terminal) more than VDD/2 above its gate, and each NMOS its
# gate more than VDD/2 above its source (the lower terminal). Do not edit by hand.
name = "eol"
shift_v = { pmos = 0.05, nmos = 0 }

[cell.BUFx4_ASAP7_75t_L]
held = "A=0"
devices = ["M1", "M2", "M3", "M4", "M5"]
