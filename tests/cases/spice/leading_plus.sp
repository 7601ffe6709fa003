+ continuation with nothing to continue
.subckt lone a b
r1 a b 1k
.ends
