* atoll_tielo_1: logic 0 through an NMOS whose gate a diode-connected PMOS holds high
.subckt atoll_tielo_1 LO VDD VSS
XMP0 n1 n1 VDD VDD sg13_hv_pmos w=1.00u l=0.50u
XMN0 LO n1 VSS VSS sg13_hv_nmos w=0.50u l=0.60u
.ends atoll_tielo_1
