* ports only; the LEF writer reads no device
.subckt tiny A Y VNW VSS
.ends tiny
