* A netlist that holds atoll_buf_1 but not atoll_inv_1
.subckt atoll_buf_1 A Y VDD VSS
X0 VDD A n1 VDD sg13_hv_pmos w=1u l=0.5u
X1 n1 A VSS VSS sg13_hv_nmos w=0.5u l=0.6u
X2 VDD n1 Y VDD sg13_hv_pmos w=1.5u l=0.5u
X3 Y n1 VSS VSS sg13_hv_nmos w=0.74u l=0.6u
.ends atoll_buf_1
