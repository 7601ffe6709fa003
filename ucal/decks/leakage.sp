* ucal leakage: {cell}, {count} input vectors, each with ground at VSS and then at VDD
.include "{models}"
.include "{netlist}"
.temp {temp}
.option {options}

* supplies and held inputs, all standing on vbase, which puts ground at VSS and then at VDD
vbase base 0 0
vvss vss base 0
vvdd vdd base {vdd}
{inputs}

xdut {ports} {cell}

* Newton passes: a sweep of a source that no element sees
vpass pass 0 0

* results are printed at the end, as in the truth table
.control
* gmin stepping from the start, and ngspice's transient settling where gmin and source stepping fail; the
* Newton passes, the two grounds and the output level then judge the state it settles in
optran 0 1 1 100n 10u 0
set numdgt=10
setplot new
{runs}
setplot unknown1
{prints}
.endc
.end
