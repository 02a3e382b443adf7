* Two columns whose N devices share Y and whose P devices share no net
.subckt p_break A B Y U V VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=1.00u l=0.60u
MN1 Y B VSS VSS sg13_hv_nmos w=1.00u l=0.60u
MP0 U A VDD VDD sg13_hv_pmos w=1.50u l=0.50u
MP1 V B Y VDD sg13_hv_pmos w=1.50u l=0.50u
.ends p_break
