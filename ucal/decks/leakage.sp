* ucal leakage: {cell}, {count} input vectors
.include "{models}"
.include "{netlist}"
.temp {temp}
.option {options}

* one instance a vector, each with a supply of its own
vvss vss 0 0
{instances}

.control
op
{prints}
.endc
.end
