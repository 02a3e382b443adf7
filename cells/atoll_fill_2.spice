* atoll_fill_2: filler, 2 sites
.subckt atoll_fill_2 VDD VSS
.ends atoll_fill_2
