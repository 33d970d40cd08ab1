* cbspal_xor2d with Y above Y_N by 0.1001 fF to VSS
.subckt cbspal_xor2d A A_N B B_N Y Y_N PC1 PC3 DIS VNW VSS
Cw0 A VSS 1.6257e-16
Cw1 A_N VSS 1.6257e-16
Cw2 B VSS 6.332e-16
Cw3 B_N VSS 6.332e-16
Cw4 Y VSS 5.4060e-16
Cw5 Y_N VSS 4.405e-16
Cdis DIS VSS 1.2e-15
.ends cbspal_xor2d
