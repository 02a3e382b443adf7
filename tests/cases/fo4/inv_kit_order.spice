* atoll_inv_1 of inv_no_wiring.spice with its ports in the kit's order Y A VDD VSS
.subckt atoll_inv_1 Y A VDD VSS
X0 VDD A Y VDD sg13_hv_pmos ad=0.555p pd=3.74u as=0.555p ps=3.74u w=1.5u l=0.5u pre_layout=0
X1 Y A VSS VSS sg13_hv_nmos ad=0.2368p pd=2.12u as=0.2368p ps=2.12u w=0.74u l=0.6u pre_layout=0
.ends atoll_inv_1
