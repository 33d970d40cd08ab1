* cbspal_bufd with unequal loads on DIS, PC3 over two lines in both orders and a floating well beside DIS
.subckt cbspal_bufd A A_N Y Y_N PC1 PC3 DIS VNW VSS
Cw0 A VSS 1.6257e-16
Cw1 A_N VSS 1.6257e-16
Cw2 Y VSS 5.2705e-16
Cw3 Y_N VSS 5.2705e-16
Cw4 DIS PC3 5.0e-16
Cw5 PC3 DIS 2.5e-16
Cw6 VSS DIS 3.0e-16
Cw7 DIS Y 1.2e-16
Cw8 Y_N DIS 1.3e-16
Cw9 DIS f 3.3e-16
Cw10 DIS well_0_6_37 2.0e-17
Cw11 DIS VNW 1.0e-17
Cw12 VNW well_0_6_37 3.5837e-16
Rfloat0 well_0_6_37 0 1e15
.ends cbspal_bufd
