# SDF of the routed test block

# Time RESET_B to Q: OpenSTA leaves clear and preset arcs out unless this is set
set sta_preset_clear_arcs_enabled 1

read_db $::env(ATOLL_ODB)
read_liberty $::env(ATOLL_LIB)
write_sdf -digits 6 $::env(ATOLL_SDF)
puts "sdf: wrote $::env(ATOLL_SDF)"
