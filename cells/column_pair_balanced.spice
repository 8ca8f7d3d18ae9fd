* the column pair with balanced sense amplifiers
.subckt column_pair_balanced BL0 BLB0 BL1 BLB1 PCH_B SAISO SAE WEN D0 DB0 D1 DB1 OUT0 OUTB0 OUT1 OUTB1 VDDP VSS
XPCH0 BL0 BLB0 PCH_B VDDP precharge
XPCH1 BL1 BLB1 PCH_B VDDP precharge
XWD0 BL0 BLB0 D0 DB0 WEN VSS write_driver
XWD1 BL1 BLB1 D1 DB1 WEN VSS write_driver
XSA0 BL0 BLB0 SAISO SAE OUT0 OUTB0 VDDP VSS sense_amp_balanced
XSA1 BL1 BLB1 SAISO SAE OUT1 OUTB1 VDDP VSS sense_amp_balanced
.ends column_pair_balanced
