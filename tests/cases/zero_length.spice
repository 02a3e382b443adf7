* Device of zero length
.subckt zero_length A Y VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=0.74u l=0u
XMP0 Y A VDD VDD sg13_hv_pmos w=1.50u l=0.50u
.ends zero_length
