* SyAL AND with a coupling capacitor line cut short
.subckt garbled A A_N B B_N Y Y_N PC1 PC3 DIS VNW VSS
XM1 Y Y_N PC1 VNW sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
XM2 Y_N Y PC1 VNW sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
XN1 Y B n1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN2 n1 A_N F VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN3 Y B_N n2 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN4 n2 B_N F VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN5 Y_N A n3 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN6 n3 B F VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN7 Y_N A_N n4 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN8 n4 A F VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XM3 F PC3 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2 m=1
Cw0 Y n1
.ends garbled
