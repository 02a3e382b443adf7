* Gated-keeper C-element, routing case
.subckt c2_gated A B Q VDD VSS
* Input isolation
MNA AN A VSS VSS sg13_hv_nmos w=0.50u l=0.60u
MPA AN A VDD VDD sg13_hv_pmos w=1.00u l=0.50u
MNB BN B VSS VSS sg13_hv_nmos w=0.50u l=0.60u
MPB BN B VDD VDD sg13_hv_pmos w=1.00u l=0.50u
* Clocked-inverter stack onto X
MPS1 sp AN VDD VDD sg13_hv_pmos w=1.50u l=0.50u
MPS2 X BN sp VDD sg13_hv_pmos w=1.50u l=0.50u
MNS1 sn AN VSS VSS sg13_hv_nmos w=1.00u l=0.60u
MNS2 X BN sn VSS sg13_hv_nmos w=1.00u l=0.60u
* XN inverter
MNX XN X VSS VSS sg13_hv_nmos w=0.50u l=0.60u
MPX XN X VDD VDD sg13_hv_pmos w=1.00u l=0.50u
* Gated keeper from XN back to X
MPK kp XN VDD VDD sg13_hv_pmos w=0.50u l=0.50u
MPKA X AN kp VDD sg13_hv_pmos w=0.50u l=0.50u
MPKB X BN kp VDD sg13_hv_pmos w=0.50u l=0.50u
MNK kn XN VSS VSS sg13_hv_nmos w=0.50u l=0.60u
MNKA X AN kn VSS sg13_hv_nmos w=0.50u l=0.60u
MNKB X BN kn VSS sg13_hv_nmos w=0.50u l=0.60u
* Output inverter from XN
MNQ Q XN VSS VSS sg13_hv_nmos w=0.74u l=0.60u
MPQ Q XN VDD VDD sg13_hv_pmos w=1.50u l=0.50u
.ends c2_gated
