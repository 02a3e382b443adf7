* Inverter without .ends
.subckt no_ends A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.60u
MP0 Y A VDD VDD sg13_hv_pmos w=1.50u l=0.50u
