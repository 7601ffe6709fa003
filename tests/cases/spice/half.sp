* rc with one measure that fails and one that does not
v1 in 0 pulse(0 1 100p 1p 1p 5n 10n)
r1 in out 1k
c1 out 0 1p
.tran 1p 3n
.meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1
.meas tran final find v(out) at=3n
.end
