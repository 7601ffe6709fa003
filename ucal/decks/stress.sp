* ucal stress derivation: {cell} held at {state}
.include "{models}"
.include "{netlist}"
.temp {temp}
.option {options}

* supplies
vvss vss 0 0
vvdd vdd 0 {vdd}

* held inputs
{held}

xdut {ports} {cell}

* terminal voltages of every transistor, printed after the operating point
.control
optran 0 1 1 0 0 0
op
{prints}
.endc
.end
