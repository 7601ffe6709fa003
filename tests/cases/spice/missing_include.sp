* divider whose include file is absent
.include @CASES@/parts/absent.inc
v1 in 0 1
x1 in out 0 divider
.control
op
print v(out)
.endc
.end
