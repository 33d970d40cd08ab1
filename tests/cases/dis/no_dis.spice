* cbspal_bufd with balanced pairs and no C line on DIS
.subckt cbspal_bufd A A_N Y Y_N PC1 PC3 DIS VNW VSS
Cw0 A VSS 1.6257e-16
Cw1 A_N VSS 1.6257e-16
Cw2 Y VSS 5.2705e-16
Cw3 Y_N VSS 5.2705e-16
Cw4 PC1 PC3 8.5908e-16
.ends cbspal_bufd
