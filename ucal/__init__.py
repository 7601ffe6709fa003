"""Liberty timing views of ASAP7 cells from ngspice runs."""
