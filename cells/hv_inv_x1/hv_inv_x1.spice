* hv_inv_x1: static inverter on VNW, Y = !A
.subckt hv_inv_x1 A Y VNW VSS
XP Y A VNW VNW sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
XN Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
.ends hv_inv_x1
