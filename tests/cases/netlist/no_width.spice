.subckt no_width A Y VNW VSS
XN Y A VSS VSS sg13_hv_nmos l=0.45u
.ends no_width
