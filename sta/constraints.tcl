# Input transition, output load and held inputs of the path study
create_clock -name vclk -period 100
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition ${transition} [all_inputs]
set_load ${load} [all_outputs]
${case}
