* cbspal_bufd: CBSPAL buffer, Y = A
.subckt cbspal_bufd A A_N Y Y_N PC1 PC3 DIS VNW VSS
* latch, in an NWell island on PC1
XM1 Y Y_N PC1 PC1 sg13_hv_pmos w=2.0u l=0.4u ng=2 m=1
XM2 Y_N Y PC1 PC1 sg13_hv_pmos w=2.0u l=0.4u ng=2 m=1
* PDN-1 pulls Y low, PDN-2 pulls Y_N low
XN1 Y A_N F VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN2 Y_N A F VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
* pre-resolve footer
XM3 F PC3 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2 m=1
* F held at VSS while either output is high, so that the low output stays at VSS through its
* network once PC3 has turned the footer off
XM4Y F Y VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XM4YN F Y_N VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
* discharge
XM6Y Y DIS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XM6YN Y_N DIS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends cbspal_bufd
