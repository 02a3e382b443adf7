* Inverter on the thin-oxide N model
.subckt thin_oxide A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_hv_pmos w=1.50u l=0.50u
.ends thin_oxide
