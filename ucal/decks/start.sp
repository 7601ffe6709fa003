* ucal start: {cell} {pin} when {when}, the internal nets before the input moves
.include "{models}"
.include "{netlist}"
.temp {temp}
.option {options}

vvdd vdd 0 {vdd}
vvss vss 0 0
{held}
vin {pin_node} 0 0

xdut {ports} {cell}

.control
optran 0 1 1 0 0 0
op
{prints}
.endc
.end
