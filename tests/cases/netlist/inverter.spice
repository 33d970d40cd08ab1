* two fingers on the nMOS, a continuation line on the pMOS
.subckt inverter A Y VNW VSS
XP Y A VNW VNW sg13_hv_pmos w=1.2u
+ l=0.4u ng=1 m=1
XN Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=2 m=1
.ends inverter
