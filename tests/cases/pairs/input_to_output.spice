* cbspal_xor2d with balanced pairs to the fixed nets, A coupled to Y and Y_N, and A_N to Y_N over two lines
.subckt cbspal_xor2d A A_N B B_N Y Y_N PC1 PC3 DIS VNW VSS
Cw0 A VSS 1.0e-16
Cw1 A_N VSS 1.0e-16
Cw2 B VSS 2.0e-16
Cw3 B_N VSS 2.0e-16
Cw4 Y VSS 4.0e-16
Cw5 Y_N VSS 4.0e-16
Cw6 A Y 3.1e-16
Cw7 Y_N A 2.7e-16
Cw8 A_N Y_N 4.0e-17
Cw9 Y_N A_N 8.0e-18
Cdis DIS VSS 1.2e-15
.ends cbspal_xor2d
