* ECRL AND: A_N and B_N in parallel under Y, A and B in series under Y_N
.subckt ecrl_and A A_N B B_N Y Y_N PC1 PC3 DIS VNW VSS
* latch
XM1 Y Y_N PC1 VNW sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
XM2 Y_N Y PC1 VNW sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1
* PDN-1 pulls Y low
XN1 Y A_N F VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN2 Y B_N F VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
* PDN-2 pulls Y_N low
XN3 Y_N A n1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN4 n1 B F VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
* pre-resolve footer
XM3 F PC3 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2 m=1
* discharge
XM6Y Y DIS VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM6YN Y_N DIS VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM6N1 n1 DIS VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends ecrl_and
