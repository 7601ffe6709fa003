* AOI22xp5 A1 to Y with A2 high and B1, B2 low, at a 320 ps input slew and 0.36 fF
* A second simulation of one grid point, written directly and not from the deck templates.
* The header measures slew between 10% and 90% of the swing with a derate of 1, so a straight ramp over the whole
* 0.7 V swing takes 320 ps * 1 / (0.9 - 0.1) = 400 ps. Delays run from 50% of the input to 50% of the output.
* We start with A1 high, so A1 falls first (Y rises) from the operating point, and rises (Y falls) 1 ns later. This
* is the other way round from ucal's decks, whose second edge follows the first after the cell's settle time. Note
* that the node between the A and B PMOS pairs discharges slowly through the raised threshold: with Y low it stands
* at 0.21 V 70 ps after the input ramp and at 0.03 V at the operating point, and the Y rise reads slower from the latter.
* The step is held to 1 ps, where a 0.5 ps step moves neither delay by more than 0.01 ps.
.include "@MODELS@"
.include "@NETLIST@"
.temp 25
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* supplies
vvdd vdd 0 0.7
vvss vss 0 0

* held inputs
va2 a2 0 0.7
vb1 b1 0 0
vb2 b2 0 0

* stimulus: 400 ps ramps, 1 ns apart
va1 a1 0 pwl(0 0.7 100p 0.7 500p 0 1500p 0 1900p 0.7)

* cell and load
x1 vss vdd a1 a2 b2 b1 y AOI22xp5_ASAP7_75t_R
cload y 0 0.36f

.tran 1p 3n 0 1p

* measures
.meas tran delay_y_rise trig v(a1) val=0.35 fall=1 targ v(y) val=0.35 td=100p rise=1
.meas tran delay_y_fall trig v(a1) val=0.35 rise=1 targ v(y) val=0.35 td=1500p fall=1
.meas tran y_high find v(y) at=1500p
.meas tran y_low find v(y) at=3n
.end
