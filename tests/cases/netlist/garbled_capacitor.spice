.subckt garbled_capacitor A Y VNW VSS
XN Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
Cw0 A Y two
.ends garbled_capacitor
