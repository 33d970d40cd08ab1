* SyAL AND with a third path under Y
.subckt extra_path_y A A_N B B_N Y Y_N PC1 PC3 DIS VNW VSS
* latch
XM1 Y Y_N PC1 VNW sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
XM2 Y_N Y PC1 VNW sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
* PDN-1 pulls Y low
XN1 Y B n1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN2 n1 A_N F VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN3 Y B_N n2 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN4 n2 B_N F VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN5 Y A n3 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN6 n3 A_N F VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
* PDN-2 pulls Y_N low
XN7 Y_N A n4 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN8 n4 B F VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN9 Y_N A_N n5 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN10 n5 A F VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
* pre-resolve footer
XM3 F PC3 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2 m=1
* discharge
XM6Y Y DIS VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM6YN Y_N DIS VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM6N1 n1 DIS VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM6N2 n2 DIS VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM6N3 n3 DIS VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM6N4 n4 DIS VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM6N5 n5 DIS VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends extra_path_y
