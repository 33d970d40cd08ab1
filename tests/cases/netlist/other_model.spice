.subckt other_model A Y VNW VSS
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends other_model
