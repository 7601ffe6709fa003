# A uniform stress on the PMOS only, with no cells, for the threshold-shift test.
name = "pmos_50mV"
shift_v = { pmos = 0.050, nmos = 0.0 }
