* AOI22xp5 operating point, inputs set by the test
.include @MODELS@
.include @CELL@
vdd vdd 0 0.7
vss vss 0 0
va1 a1 0 @A1@
va2 a2 0 @A2@
vb1 b1 0 @B1@
vb2 b2 0 @B2@
x1 vss vdd a1 a2 b2 b1 y AOI22xp5_ASAP7_75t_R
.control
op
print v(y)
.endc
.end
