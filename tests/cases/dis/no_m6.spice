* cbspal_bufd with both M6 deleted
.subckt cbspal_bufd A A_N Y Y_N PC1 PC3 DIS VNW VSS
XM1 Y Y_N PC1 PC1 sg13_hv_pmos w=2.0u l=0.4u ng=2 m=1
XM2 Y_N Y PC1 PC1 sg13_hv_pmos w=2.0u l=0.4u ng=2 m=1
XN1 Y A_N F VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN2 Y_N A F VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XM3 F PC3 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2 m=1
.ends cbspal_bufd
