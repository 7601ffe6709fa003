# OpenSTA: the worst late and early path to every output of one gate netlist on one view.
# ucal downstream writes the run's set lines above this text: ucal_liberty (a list), ucal_netlist, ucal_top,
# ucal_slew_ps, ucal_load_ff and ucal_sdc (empty for none).

# design
foreach library $ucal_liberty {
    read_liberty $library
}
read_verilog $ucal_netlist
link_design $ucal_top
set_cmd_units -time ps -capacitance fF

# virtual clock and ideal ports
create_clock -name vclk -period 1000
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition $ucal_slew_ps [all_inputs]
set_load $ucal_load_ff [all_outputs]
if {$ucal_sdc ne ""} {
    read_sdc $ucal_sdc
}

# paths by output, late and early, both edges
# Each report follows a marker line, and a count closes the output, so that a cut-off run is seen.
set paths 0
foreach port [all_outputs] {
    foreach delay {max min} {
        foreach edge {rise fall} {
            puts "ucal path [get_full_name $port] $delay $edge"
            report_checks -${edge}_to $port -path_delay $delay -format full -fields {input_pin} -digits 4
            incr paths
        }
    }
}
puts "ucal paths $paths"
