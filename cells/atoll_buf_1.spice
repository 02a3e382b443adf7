* atoll_buf_1: buffer
.subckt atoll_buf_1 A Y VDD VSS
XMN0 n1 A VSS VSS sg13_hv_nmos w=0.50u l=0.60u
XMP0 n1 A VDD VDD sg13_hv_pmos w=1.00u l=0.50u
XMN1 Y n1 VSS VSS sg13_hv_nmos w=0.74u l=0.60u
XMP1 Y n1 VDD VDD sg13_hv_pmos w=1.50u l=0.50u
.ends atoll_buf_1
