* tap: NWell tie to VNW and substrate tie to VSS, under the rails
.subckt tap VNW VSS
.ends tap
