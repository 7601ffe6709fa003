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
* gmin stepping from the start, and ngspice's transient settling where gmin and source stepping fail to find the
* pulled start (AOI22xp33, HB4xp67, BUFx16f); the release that follows is a dc sweep and never falls back
optran 0 1 1 100n 10u 0
setplot new
{runs}
setplot unknown1
{prints}
.endc
.end
