# Power of one C-element with A toggling and B and Q held low
set sta_preset_clear_arcs_enabled 1
read_liberty $env(ATOLL_LIB)
read_verilog $env(ATOLL_CASE)/top.v
link_design top
set_input_transition 0.05 [all_inputs]
set_load 0.001 [get_ports q]

# Set A's activity, with B and Q still
set_power_activity -input_ports a -density 0.1 -duty 0.5
set_power_activity -input_ports b -density 0 -duty 0
set_power_activity -pins u1/Q -density 0 -duty 0
report_power -instances u1 -digits 6
