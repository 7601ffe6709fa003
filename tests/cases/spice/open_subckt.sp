* subcircuit without its .ends
.subckt open a b
r1 a b 1k
