* Inverter with sizes in several units
.subckt units A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.74u l=600n
MP0 Y A VDD VDD sg13_hv_pmos w=1.5e-6 l=500n
.ends units
