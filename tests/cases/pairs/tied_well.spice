* cbspal_bufd as floating_well.spice with the well also tied to ground through 1 milliohm
.subckt cbspal_bufd A A_N Y Y_N PC1 PC3 DIS VNW VSS
Cw0 A VSS 1.6257e-16
Cw1 A_N VSS 1.6257e-16
Cw2 A VNW 2e-17
Cw3 A_N VNW 1e-17
Cw4 A_N well_0_6_37 1e-17
Cw5 Y VSS 5.2705e-16
Cw6 Y_N VSS 5.2705e-16
Cw7 VNW well_0_6_37 3.2579e-16
Cw8 PC1 well_0_6_37 1.283e-17
Rfloat0 well_0_6_37 0 1e15
Rsubstrate well_0_6_37 0 1m
Cdis DIS VSS 1.2e-15
.ends cbspal_bufd
