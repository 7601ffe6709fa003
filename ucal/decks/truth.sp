* ucal truth table: {cell}, {count} input vectors
.include "{models}"
.include "{netlist}"
.temp {temp}

vvdd vdd 0 {vdd}
vvss vss 0 0
{instances}

.control
op
{prints}
.endc
.end
