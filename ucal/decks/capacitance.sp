* ucal capacitance: {cell} {pin} when {when}, slew {slew_ps} ps, load {load_ff} fF
.include "{models}"
.include "{netlist}"
.temp {temp}
.option {options}

vvdd vdd 0 {vdd}
vvss vss 0 0
{held}

vin {pin_node} 0 pwl(0 0 {rise_start} 0 {rise_end} {vdd} {fall_start} {vdd} {fall_end} 0)

xdut {ports} {cell}
cload {out_node} 0 {load}

.tran {step} {stop} 0 {max_step}

* charge that the source delivers into the pin over each swing
.meas tran charge_rise integ i(vin) from={before_rise} to={fall_start}
.meas tran charge_fall integ i(vin) from={before_fall} to={last}
.meas tran settled_rise find v({out_node}) at={fall_start}
.meas tran settled_fall find v({out_node}) at={last}
.end
