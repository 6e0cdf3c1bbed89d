# Worst path to every output, both edges, then SDF written and read back
read_liberty ${liberty}
read_verilog ${out}/mapped.v
link_design ${top}
source ${out}/constraints.tcl

report_checks -path_delay max -rise_to [all_outputs] -group_path_count 100 -endpoint_path_count 1 -digits 6 -fields {slew input_pin}
report_checks -path_delay max -fall_to [all_outputs] -group_path_count 100 -endpoint_path_count 1 -digits 6 -fields {slew input_pin}

write_sdf -digits 6 ${out}/paths.sdf
read_sdf ${out}/paths.sdf
puts "egad: sdf read back"
exit
