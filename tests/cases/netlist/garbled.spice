.subckt garbled A Y VNW VSS
XP Y A VNW VNW sg13_hv_pmos w=1.2u l=0.4u
MN0 Y A VSS VSS nmos W=1u
.ends garbled
