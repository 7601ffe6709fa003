* ucal truth table: {cell}, {count} input vectors
.include "{models}"
.include "{netlist}"
.temp {temp}
.option {options}

* supplies, with ground at VDD, where OA333x1 solved every vector and with ground at VSS missed one
vvdd vdd 0 0
vvss vss 0 -{vdd}

* held inputs, set for each vector below
{inputs}

xdut {ports} {cell}

* Results are kept in a plot of their own (ngspice names it unknown1) and printed at the end, because a note that ngspice writes to
* standard error during a later analysis can split a printed line in the log. Each analysis's own plot is
* destroyed once read, since ngspice slows down as plots pile up.
.control
* gmin stepping from the start, with no transient fallback: an operating point that gmin and source
* stepping cannot find is a failure
optran 0 1 1 0 0 0
setplot new
{runs}
setplot unknown1
{prints}
.endc
.end
