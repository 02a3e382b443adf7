* atoll_mutex_1: mutex, a cross-coupled NAND2 pair with a metastability filter and an interlock on each grant
.subckt atoll_mutex_1 R1 R2 G1 G2 VDD VSS
* NAND2 of R1 and N2 onto N1, R1's device next to N1 and N2's at the rail
XMP1R N1 R1 VDD VDD sg13_hv_pmos w=1.50u l=0.50u
XMP1X N1 N2 VDD VDD sg13_hv_pmos w=1.50u l=0.50u
XMN1R N1 R1 n1s VSS sg13_hv_nmos w=1.00u l=0.60u
XMN1X n1s N2 VSS VSS sg13_hv_nmos w=1.00u l=0.60u
* G1: the filter rises only when N2 is above N1 by more than a PMOS threshold, and the interlock only
* once G2 is low; G2 high holds G1 low. Each PMOS is two fingers of the template's widest diffusion.
XMPF1A g1p N1 N2 VDD sg13_hv_pmos w=1.50u l=0.50u
XMPF1B g1p N1 N2 VDD sg13_hv_pmos w=1.50u l=0.50u
XMPI1A G1 G2 g1p VDD sg13_hv_pmos w=1.50u l=0.50u
XMPI1B G1 G2 g1p VDD sg13_hv_pmos w=1.50u l=0.50u
XMNF1A G1 N1 VSS VSS sg13_hv_nmos w=0.50u l=0.60u
XMNF1B G1 N1 VSS VSS sg13_hv_nmos w=0.50u l=0.60u
XMNI1 G1 G2 VSS VSS sg13_hv_nmos w=0.50u l=0.60u
* NAND2 of R2 and N1 onto N2
XMP2R N2 R2 VDD VDD sg13_hv_pmos w=1.50u l=0.50u
XMP2X N2 N1 VDD VDD sg13_hv_pmos w=1.50u l=0.50u
XMN2R N2 R2 n2s VSS sg13_hv_nmos w=1.00u l=0.60u
XMN2X n2s N1 VSS VSS sg13_hv_nmos w=1.00u l=0.60u
* G2, as G1 with 1 and 2 exchanged
XMPF2A g2p N2 N1 VDD sg13_hv_pmos w=1.50u l=0.50u
XMPF2B g2p N2 N1 VDD sg13_hv_pmos w=1.50u l=0.50u
XMPI2A G2 G1 g2p VDD sg13_hv_pmos w=1.50u l=0.50u
XMPI2B G2 G1 g2p VDD sg13_hv_pmos w=1.50u l=0.50u
XMNF2A G2 N2 VSS VSS sg13_hv_nmos w=0.50u l=0.60u
XMNF2B G2 N2 VSS VSS sg13_hv_nmos w=0.50u l=0.60u
XMNI2 G2 G1 VSS VSS sg13_hv_nmos w=0.50u l=0.60u
.ends atoll_mutex_1
