* Two columns whose P devices share Y and whose N devices share no net
.subckt n_break A B Y U V VDD VSS
MN0 U A VSS VSS sg13_hv_nmos w=1.00u l=0.60u
MN1 V B Y VSS sg13_hv_nmos w=1.00u l=0.60u
MP0 Y A VDD VDD sg13_hv_pmos w=1.50u l=0.50u
MP1 Y B VDD VDD sg13_hv_pmos w=1.50u l=0.50u
.ends n_break
