* atoll_inv_1 with an enable port that the chain cannot drive
.subckt atoll_inv_1 A EN Y VDD VSS
X0 VDD A Y VDD sg13_hv_pmos w=1.5u l=0.5u
X1 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.6u
.ends atoll_inv_1
