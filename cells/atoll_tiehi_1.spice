* atoll_tiehi_1: logic 1 through a PMOS whose gate a diode-connected NMOS holds low
.subckt atoll_tiehi_1 HI VDD VSS
XMN0 n1 n1 VSS VSS sg13_hv_nmos w=0.50u l=0.60u
XMP0 HI n1 VDD VDD sg13_hv_pmos w=1.00u l=0.50u
.ends atoll_tiehi_1
