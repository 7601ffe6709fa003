# A stress file with one fault (shift in millivolts), for the reader's tests.
name = "case_40mV"
shift_v = { pmos = 40, nmos = 0.010 }

[cell.AOI22xp5_ASAP7_75t_R]
held = "A1=0 A2=1 B2=0 B1=0"
devices = ["M4", "M5", "M1"]

[cell.INVx1_ASAP7_75t_R]
held = "A=0"
devices = ["M1"]
