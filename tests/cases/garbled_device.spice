* Inverter with a garbled P width
.subckt garbled_device A Y VDD VSS

* N side
MN0 Y A VSS VSS sg13_hv_nmos
+ w=0.74u l=0.60u $ continued from the line above
MP0 Y A VDD VDD sg13_hv_pmos w=1,50u l=0.50u
.ends garbled_device
