* ucal storage check: {cell}, {count} input vectors from {starts} starting states each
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

* pulls on every internal net toward the level on veven or vodd, fading as vrelease sweeps from 0 to 1
vrelease release 0 1
veven even 0 0
vodd odd 0 0
{pulls}

* results are printed at the end, as in the truth table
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
