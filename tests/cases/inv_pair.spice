* Two inverters of atoll_inv_1 size in a chain
.subckt inv_pair A Y VDD VSS
MN0 n1 A VSS VSS sg13_hv_nmos w=0.74u l=0.60u
MP0 n1 A VDD VDD sg13_hv_pmos w=1.50u l=0.50u
MN1 Y n1 VSS VSS sg13_hv_nmos w=0.74u l=0.60u
MP1 Y n1 VDD VDD sg13_hv_pmos w=1.50u l=0.50u
.ends inv_pair
