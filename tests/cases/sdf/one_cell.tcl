# SDF of one cell at one slew and load

# Time RESET_B to Q: OpenSTA leaves clear and preset arcs out unless this is set
set sta_preset_clear_arcs_enabled 1

# Read the cell
read_liberty $::env(ATOLL_LIB)
read_verilog $::env(ATOLL_NETLIST)
link_design $::env(ATOLL_TOP)

# Drive and load it at a point of the tables
set_input_transition $::env(ATOLL_SLEW) [all_inputs]
set_load $::env(ATOLL_LOAD) [all_outputs]
write_sdf -digits 6 $::env(ATOLL_SDF)
puts "sdf: wrote $::env(ATOLL_SDF)"
