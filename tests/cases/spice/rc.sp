* rc delay, R and C set by the test
v1 in 0 pulse(0 1 100p 1p 1p 5n 10n)
r1 in out @R@
c1 out 0 1p
.tran 1p 5n
.meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.meas tran final find v(out) at=2.9n
.end
