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
* gmin stepping from the start, with no transient fallback, which settled some states of OA332x1 and AOI32xp33
* in a wrong solution; a state that one ground cannot solve is judged on the other
optran 0 1 1 0 0 0
set numdgt=10
setplot new
{runs}
setplot unknown1
{prints}
.endc
.end
