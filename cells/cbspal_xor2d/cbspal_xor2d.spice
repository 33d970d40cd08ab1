* cbspal_xor2d: CBSPAL XOR, Y = A ^ B
.subckt cbspal_xor2d A A_N B B_N Y Y_N PC1 PC3 DIS VNW VSS
* latch, in an NWell island on PC1
XM1 Y Y_N PC1 PC1 sg13_hv_pmos w=2.0u l=0.4u ng=2 m=1
XM2 Y_N Y PC1 PC1 sg13_hv_pmos w=2.0u l=0.4u ng=2 m=1
* PDN-1 pulls Y low: paths (A, B) and (A_N, B_N)
XN1A Y A N1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN1B N1 B F VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN2A Y A_N N2 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN2B N2 B_N F VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
* PDN-2 pulls Y_N low: paths (A, B_N) and (A_N, B)
XN3A Y_N A N3 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN3B N3 B_N F VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN4A Y_N A_N N4 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XN4B N4 B F VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
* pre-resolve footer
XM3 F PC3 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2 m=1
* F held at VSS while either output is high, so that the low output stays at VSS through its
* network once PC3 has turned the footer off
XM4Y F Y VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XM4YN F Y_N VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
* discharge
XM6Y Y DIS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XM6YN Y_N DIS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XM6N1 N1 DIS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XM6N2 N2 DIS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XM6N3 N3 DIS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XM6N4 N4 DIS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends cbspal_xor2d
