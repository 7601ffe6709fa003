* divider with a line ngspice can't read
v1 in 0 1
r1 in out 1k
r2 out 0 1k
qbroken nowhere
.control
op
print v(out)
.endc
.end
