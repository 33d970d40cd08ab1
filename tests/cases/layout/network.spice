* a depth-two network on Y, a depth-one network on Y_N, the PC3 footer and the M6 of N1
.subckt network A B Y Y_N PC1 PC3 DIS VNW VSS
XM1 Y Y_N PC1 VNW sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
XM2 Y_N Y PC1 VNW sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
XN1A Y A N1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XN1B N1 B F VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XN2A Y B N2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XN2B N2 A F VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XN3 Y_N A F VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XN4 Y_N B F VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM3 F PC3 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2 m=1
XM6N1 N1 DIS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends network

.subckt no_footer A Y VSS
XN1 Y A F VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends no_footer

.subckt two_footers A Y PC3 VSS
XN1 Y A F VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM3A F PC3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM3B F PC3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends two_footers
