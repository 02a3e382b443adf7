* atoll_tap_1: substrate and NWell ties
.subckt atoll_tap_1 VDD VSS
.ends atoll_tap_1
