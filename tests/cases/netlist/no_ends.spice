.subckt no_ends A Y VNW VSS
XN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
