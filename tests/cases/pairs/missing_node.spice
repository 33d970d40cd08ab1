* cbspal_xor2d with a capacitor line that lost a node
.subckt cbspal_xor2d A A_N B B_N Y Y_N PC1 PC3 DIS VNW VSS
Cw0 A VSS 1.6257e-16
Cw1 A_N VSS 1.6257e-16
Cw2 A_N PC1 1.456e-17
Cw3 A 1.456e-17
Cdis DIS VSS 1.2e-15
.ends cbspal_xor2d
