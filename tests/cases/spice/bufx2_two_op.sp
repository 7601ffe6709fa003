* BUFx2 with its input low and high, two instances in one operating point
.include "@MODELS@"
.include "@CELL@"
.temp 25
@OPTIONS@

* supplies
vvdd vdd 0 0.7
vvss vss 0 0

* held inputs
vlow low 0 0
vhigh high 0 0.7

x0 vss vdd low y0 BUFx2_ASAP7_75t_R
x1 vss vdd high y1 BUFx2_ASAP7_75t_R

.control
op
let y0 = v(y0)
print y0
let y1 = v(y1)
print y1
.endc
.end
