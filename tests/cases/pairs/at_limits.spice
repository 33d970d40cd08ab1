* cbspal_xor2d at the limits: 0.01 fF to VNW on A and PC1 on B_N, 0.1 fF to VSS on Y and DIS on A
.subckt cbspal_xor2d A A_N B B_N Y Y_N PC1 PC3 DIS VNW VSS
Cw0 A VSS 1.6257e-16
Cw1 A_N VSS 1.6257e-16
Cw2 A VNW 1.456e-17
Cw3 A VNW 1.605e-17
Cw4 A VNW 1e-17
Cw5 A_N VNW 1.456e-17
Cw6 A_N VNW 1.605e-17
Cw7 A DIS 1.3752e-16
Cw8 A DIS 1.3e-18
Cw9 DIS A 1e-16
Cw10 A_N DIS 1.3752e-16
Cw11 A_N DIS 1.3e-18
Cw12 B PC1 9.8e-18
Cw13 B PC1 9.8e-18
Cw14 B_N PC1 9.8e-18
Cw15 PC1 B_N 9.8e-18
Cw16 B_N PC1 1e-17
Cw17 VSS Y 4.405e-16
Cw18 VSS Y 2.505e-17
Cw19 Y VSS 1e-16
Cw20 VSS Y_N 4.405e-16
Cw21 Y_N VSS 2.505e-17
.ends cbspal_xor2d
