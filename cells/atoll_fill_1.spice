* atoll_fill_1: filler, 1 site
.subckt atoll_fill_1 VDD VSS
.ends atoll_fill_1
