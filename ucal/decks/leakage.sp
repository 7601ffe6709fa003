* ucal leakage: {cell} when {when}
.include "{models}"
.include "{netlist}"
.temp {temp}
.option {options}

vvss vss 0 0
{instances}

.control
op
{prints}
.endc
.end
