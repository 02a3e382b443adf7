* atoll_fill_4: filler, 4 sites
.subckt atoll_fill_4 VDD VSS
.ends atoll_fill_4
