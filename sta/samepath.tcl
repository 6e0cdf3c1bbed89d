# One path, its cells bound to copies that keep only the path's own timing groups
read_liberty ${liberty}
read_verilog ${netlist}
link_design ${top}
source ${out}/constraints.tcl

report_checks -path_delay max -${start_edge}_from [get_ports {${start}}] ${through} -${end_edge}_to [get_ports {${end}}] -digits 6 -fields {slew input_pin}
exit
