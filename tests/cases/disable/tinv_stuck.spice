* atoll_tinv_1 whose pull-down enable device is tied on, so Y is never released low
.subckt atoll_tinv_1 A EN Y VDD VSS
X0 VSS A n1 VSS sg13_hv_nmos w=1u l=0.6u
X1 Y enb p1 VDD sg13_hv_pmos w=1.5u l=0.5u
X2 enb EN VSS VSS sg13_hv_nmos w=0.5u l=0.6u
X3 VDD EN enb VDD sg13_hv_pmos w=1u l=0.5u
X4 p1 A VDD VDD sg13_hv_pmos w=1.5u l=0.5u
X5 n1 VDD Y VSS sg13_hv_nmos w=1u l=0.6u
.ends atoll_tinv_1
