* atoll_tinv_1: tri-state inverter, enabled while EN is high
.subckt atoll_tinv_1 A EN Y VDD VSS
* Enable inverter
XMNE ENB EN VSS VSS sg13_hv_nmos w=0.50u l=0.60u
XMPE ENB EN VDD VDD sg13_hv_pmos w=1.00u l=0.50u
* Data devices next to the rails
XMN0 n1 A VSS VSS sg13_hv_nmos w=1.00u l=0.60u
XMP0 p1 A VDD VDD sg13_hv_pmos w=1.50u l=0.50u
* Enable devices next to Y
XMN1 Y EN n1 VSS sg13_hv_nmos w=1.00u l=0.60u
XMP1 Y ENB p1 VDD sg13_hv_pmos w=1.50u l=0.50u
.ends atoll_tinv_1
