# Written by `ucal stress derive --name eol --pmos 0.05 --nmos 0 -o stress/eol.toml` from a DC operating point of each fresh netlist at its held state.
# Each listed PMOS has its source (the higher channel terminal) more than VDD/2 above its gate, and each NMOS its
# gate more than VDD/2 above its source (the lower terminal). Do not edit by hand.
name = "eol"
shift_v = { pmos = 0.05, nmos = 0 }

[cell.AOI22xp5_ASAP7_75t_R]
held = "A1=0 A2=0 B2=0 B1=0"
devices = ["M4", "M5", "M6", "M7"]

[cell.OAI211xp5_ASAP7_75t_R]
held = "A2=0 A1=0 B=0 C=0"
devices = ["M4", "M5", "M6", "M7"]

[cell.XNOR2xp5_ASAP7_75t_L]
held = "A=0 B=0"
devices = ["M5", "M6", "M7", "M8"]

[cell.MAJIxp5_ASAP7_75t_SL]
held = "B=0 C=0 A=0"
devices = ["M5", "M6", "M7", "M8", "M9"]

[cell.BUFx8_ASAP7_75t_SL]
held = "A=0"
devices = ["M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "M11"]

[cell.INVx1_ASAP7_75t_R]
held = "A=0"
devices = ["M1"]

[cell.NAND2xp5_ASAP7_75t_R]
held = "A=0 B=0"
devices = ["M2", "M3"]
