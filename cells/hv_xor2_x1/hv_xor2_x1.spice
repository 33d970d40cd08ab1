* hv_xor2_x1: static XOR on VNW, Y = A ^ B, a NOR2 into an AOI21 with no input inverters
.subckt hv_xor2_x1 A B Y VNW VSS
* NOR2, N1 = !(A | B)
XP1 P1 A VNW VNW sg13_hv_pmos w=1.0u l=0.4u ng=1 m=1
XP2 N1 B P1 VNW sg13_hv_pmos w=1.0u l=0.4u ng=1 m=1
XN1 N1 A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XN2 N1 B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
* AOI21, Y = !(A & B | N1)
XP3 P2 A VNW VNW sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
XP4 P2 B VNW VNW sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
XP5 Y N1 P2 VNW sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
XN3 Y A N2 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XN4 N2 B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XN5 Y N1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
.ends hv_xor2_x1
