* coupling capacitors as Magic writes them, and a resistor with a parameter
.subckt passives A Y VNW VSS
XP Y A VNW VNW sg13_hv_pmos w=1.2u l=0.4u
XN Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
Cw0 A Y 2.05e-18
Cw1 Y VSS 1.5f
R0 Y out 12.5k tc1=0
.ends passives
