* cbspal_xor2d with A_N above A by 0.0101 fF to VNW and B_N above B by 0.0100 fF to PC1
.subckt cbspal_xor2d A A_N B B_N Y Y_N PC1 PC3 DIS VNW VSS
Cw0 A VNW 1.605e-17
Cw1 A_N VNW 2.615e-17
Cw2 B PC1 1.456e-17
Cw3 B_N PC1 2.456e-17
Cw4 Y VSS 4.405e-16
Cw5 Y_N VSS 4.405e-16
Cdis DIS VSS 1.2e-15
.ends cbspal_xor2d
