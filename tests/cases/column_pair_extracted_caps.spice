* Test input: the capacitor lines of an extracted column pair, devices left out; CW4 touches neither SAE nor SAISO.
.subckt column_pair BL0 BLB0 BL1 BLB1 PCH_B SAISO SAE WEN D0 DB0 D1 DB1 OUT0 OUTB0 OUT1 OUTB1 VDDP VSS
Cw1 SAE BL1 1.2e-16
Cw2 VSS SAISO 3.5e-16
Cw3 SAE SAISO 2e-17
Cw4 BL0 BLB0 5e-17
.ends column_pair
