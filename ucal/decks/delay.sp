* ucal delay: {cell} {pin} when {when}, slew {slew_ps} ps, load {load_ff} fF
.include "{models}"
.include "{netlist}"
.temp {temp}
.option {options}

vvdd vdd 0 {vdd}
vvss vss 0 0
{held}

* the input rises, the cell settles, the input falls
vin {pin_node} 0 pwl(0 0 {rise_start} 0 {rise_end} {vdd} {fall_start} {vdd} {fall_end} 0)

xdut {ports} {cell}
cload {out_node} 0 {load}

.tran {step} {stop} 0 {max_step}

.meas tran delay_rise trig v({pin_node}) val={in_rise} rise=1 targ v({out_node}) val={out_after_rise} td={rise_start} {edge_after_rise}=1
.meas tran slew_rise trig v({out_node}) val={slew_after_rise_from} td={rise_start} {edge_after_rise}=1 targ v({out_node}) val={slew_after_rise_to} td={rise_start} {edge_after_rise}=1
.meas tran settled_rise find v({out_node}) at={fall_start}
.meas tran delay_fall trig v({pin_node}) val={in_fall} fall=1 targ v({out_node}) val={out_after_fall} td={fall_start} {edge_after_fall}=1
.meas tran slew_fall trig v({out_node}) val={slew_after_fall_from} td={fall_start} {edge_after_fall}=1 targ v({out_node}) val={slew_after_fall_to} td={fall_start} {edge_after_fall}=1
.meas tran settled_fall find v({out_node}) at={last}
.end
