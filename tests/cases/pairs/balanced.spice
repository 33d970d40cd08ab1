* cbspal_xor2d with equal couplings on each rail pair, A to VSS over two lines
.subckt cbspal_xor2d A A_N B B_N Y Y_N PC1 PC3 DIS VNW VSS
Cw0 A VSS 1.3752e-16
Cw1 VSS A 2.505e-17
Cw2 A_N VSS 1.6257e-16
Cw3 A PC1 1.456e-17
Cw4 PC1 A_N 1.456e-17
Cw5 A PC3 9.8e-18
Cw6 A_N PC3 9.8e-18
Cw7 A DIS 1.747e-17
Cw8 A_N DIS 1.747e-17
Cw9 A A_N 1.91e-18
Cw10 B VSS 6.332e-16
Cw11 B_N VSS 6.332e-16
Cw12 B VNW 2.9e-17
Cw13 B_N VNW 2.9e-17
Cw14 Y VSS 4.405e-16
Cw15 Y_N VSS 4.405e-16
Cw16 Y PC1 8.8359e-16
Cw17 Y_N PC1 8.8359e-16
Cw18 Y Y_N 1.00541e-15
Cw19 Y n1 8.352e-17
Cw20 Y_N n2 8.352e-17
Cw21 DIS PC3 2.11854e-15
.ends cbspal_xor2d
