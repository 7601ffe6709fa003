* two diodes of an absurd ideality against a current source, whose operating point Newton cannot find
v1 a 0 1
d1 a b dmod
d2 b 0 dmod
i1 0 b 1e3
.model dmod d is=1e-30 n=0.01
.options itl1=5 gminsteps=0 srcsteps=0

.tran 1p 10p

.meas tran final find v(a) at=5p
.end
