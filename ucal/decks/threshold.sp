* ucal threshold: {model} nfin {nfin}, {view}, |Vgs| at {current_na:g} nA with |Vds| = {vdd} V
* models
.include "{models}"
.temp {temp}
.option {options}

* device
{device}
xdut drain gate 0 0 {cell}

* supplies and bias: vdrive is |Vgs|, and the gate and the drain are negative for a PMOS
vdrive drive 0 0
egate gate 0 drive 0 {sign}
vdrain drain 0 {drain}

* sweep and measures, one dc sweep for each start offset
.control
{sweeps}
.endc
.end
