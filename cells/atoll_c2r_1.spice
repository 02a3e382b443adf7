* atoll_c2r_1: Muller C-element with a gated keeper, cleared while RESET_B is low
.subckt atoll_c2r_1 A B RESET_B Q VDD VSS
* Input NAND2 gates with RESET_B, A and B next to the outputs
XMNA1 AN A na VSS sg13_hv_nmos w=1.00u l=0.60u
XMNA2 na RESET_B VSS VSS sg13_hv_nmos w=1.00u l=0.60u
XMPA1 AN A VDD VDD sg13_hv_pmos w=1.00u l=0.50u
XMPA2 AN RESET_B VDD VDD sg13_hv_pmos w=1.00u l=0.50u
XMNB1 BN B nb VSS sg13_hv_nmos w=1.00u l=0.60u
XMNB2 nb RESET_B VSS VSS sg13_hv_nmos w=1.00u l=0.60u
XMPB1 BN B VDD VDD sg13_hv_pmos w=1.00u l=0.50u
XMPB2 BN RESET_B VDD VDD sg13_hv_pmos w=1.00u l=0.50u
* Clocked-inverter stack onto X, B's device next to X
XMPS1 sp AN VDD VDD sg13_hv_pmos w=1.50u l=0.50u
XMPS2 X BN sp VDD sg13_hv_pmos w=1.50u l=0.50u
XMNS1 sn AN VSS VSS sg13_hv_nmos w=1.00u l=0.60u
XMNS2 X BN sn VSS sg13_hv_nmos w=1.00u l=0.60u
* XN inverter
XMNX XN X VSS VSS sg13_hv_nmos w=0.50u l=0.60u
XMPX XN X VDD VDD sg13_hv_pmos w=1.00u l=0.50u
* Gated keeper from XN back to X, gating devices next to X
XMPK kp XN VDD VDD sg13_hv_pmos w=0.50u l=0.50u
XMPKA X AN kp VDD sg13_hv_pmos w=0.50u l=0.50u
XMPKB X BN kp VDD sg13_hv_pmos w=0.50u l=0.50u
XMNK kn XN VSS VSS sg13_hv_nmos w=0.50u l=0.60u
XMNKA X AN kn VSS sg13_hv_nmos w=0.50u l=0.60u
XMNKB X BN kn VSS sg13_hv_nmos w=0.50u l=0.60u
* Output inverter from XN
XMNQ Q XN VSS VSS sg13_hv_nmos w=0.74u l=0.60u
XMPQ Q XN VDD VDD sg13_hv_pmos w=1.50u l=0.50u
.ends atoll_c2r_1
