# Power of one C-element over a full cycle of A and B, one edge every 5 ns: A rises, B rises and Q
# rises, A falls, B falls and Q falls
set sta_preset_clear_arcs_enabled 1
read_liberty $env(ATOLL_LIB)
read_verilog $env(ATOLL_CASE)/top.v
link_design top
set_input_transition 0.05 [all_inputs]
set_load 0.001 [get_ports q]

# Set two edges of A, B and Q in each 20 ns cycle, each pin high half the time
set_power_activity -input_ports {a b} -density 0.1 -duty 0.5
set_power_activity -pins u1/Q -density 0.1 -duty 0.5
report_power -instances u1 -digits 6
