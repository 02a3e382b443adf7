* atoll_inv_1 without its pull-up device, so Y never rises
.subckt atoll_inv_1 A Y VDD VSS
X1 Y A VSS VSS sg13_hv_nmos ad=0.2368p pd=2.12u as=0.2368p ps=2.12u w=0.74u l=0.6u pre_layout=0
Rleak Y VSS 1meg
.ends atoll_inv_1
