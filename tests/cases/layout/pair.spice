* two nMOS and a pMOS for placer tests
.subckt pair A B Y VNW VSS
XN1 Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XN2 Y B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XP Y A VNW VNW sg13_hv_pmos w=1.0u l=0.4u ng=1 m=1
.ends pair
