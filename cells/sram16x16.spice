* 16-word by 16-bit SRAM macro with skewed sense amplifiers and retained power-down
.subckt sram16x16 CLK EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 PD WAKE0 WAKE1 RST_N READY VDD VSS
* always on
XSEQ CLK RST_N PD WAKE0 WAKE1 READY CLAMP ISO_B HDR_OFF CLKP VDD VSS sequencer
XHDR HDR_OFF CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VDDP VSS header
XOUT OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15
+ OUTB0 OUTB1 OUTB2 OUTB3 OUTB4 OUTB5 OUTB6 OUTB7 OUTB8 OUTB9 OUTB10 OUTB11 OUTB12 OUTB13 OUTB14 OUTB15 SAE ISO_B Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS output_latch

* gated periphery
XCTL CLKP EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SAE
+ PCH_B WLEN RD WISO WEN AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ DLB0 DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 DLB8 DLB9 DLB10 DLB11 DLB12 DLB13 DLB14 DLB15 VDDP VSS control
XDEC AL0 AL1 AL2 AL3 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 VDDP VSS decoder
XWLD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 WLEN RD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDDP VSS wordline_driver
XREP RWL PCH_B WISO SAISO SAE VDD VDDP VSS replica
XCP0 BL0 BLB0 BL1 BLB1 PCH_B SAISO SAE WEN DL0 DLB0 DL1 DLB1 OUT0 OUTB0 OUT1 OUTB1 VDDP VSS column_pair
XCP1 BL2 BLB2 BL3 BLB3 PCH_B SAISO SAE WEN DL2 DLB2 DL3 DLB3 OUT2 OUTB2 OUT3 OUTB3 VDDP VSS column_pair
XCP2 BL4 BLB4 BL5 BLB5 PCH_B SAISO SAE WEN DL4 DLB4 DL5 DLB5 OUT4 OUTB4 OUT5 OUTB5 VDDP VSS column_pair
XCP3 BL6 BLB6 BL7 BLB7 PCH_B SAISO SAE WEN DL6 DLB6 DL7 DLB7 OUT6 OUTB6 OUT7 OUTB7 VDDP VSS column_pair
XCP4 BL8 BLB8 BL9 BLB9 PCH_B SAISO SAE WEN DL8 DLB8 DL9 DLB9 OUT8 OUTB8 OUT9 OUTB9 VDDP VSS column_pair
XCP5 BL10 BLB10 BL11 BLB11 PCH_B SAISO SAE WEN DL10 DLB10 DL11 DLB11 OUT10 OUTB10 OUT11 OUTB11 VDDP VSS column_pair
XCP6 BL12 BLB12 BL13 BLB13 PCH_B SAISO SAE WEN DL12 DLB12 DL13 DLB13 OUT12 OUTB12 OUT13 OUTB13 VDDP VSS column_pair
XCP7 BL14 BLB14 BL15 BLB15 PCH_B SAISO SAE WEN DL14 DLB14 DL15 DLB15 OUT14 OUTB14 OUT15 OUTB15 VDDP VSS column_pair

* array on VDD
XARR BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS array

* estimated wire loads, scaled by the kit's capacitance corner. SAE, SAISO, PCH_B and WEN run
* across the 16 columns on rails drawn in the column pairs, whose extraction carries those 48 um;
* what is left is the run from the control block to the core's edge, about 8 um of the 55 um
* line (12 fF) that the schematic estimated. Data and output lines along the column pairs are
* not drawn and keep their estimates.
CSAE SAE VSS {2e-15*sw_fox_cap}
CSAISO SAISO VSS {2e-15*sw_fox_cap}
CPCH PCH_B VSS {2e-15*sw_fox_cap}
CWEN WEN VSS {2e-15*sw_fox_cap}
CWLEN WLEN VSS {8e-15*sw_fox_cap}
CCLKP CLKP VSS {10e-15*sw_fox_cap}
CISO ISO_B VSS {12e-15*sw_fox_cap}
CCLAMP CLAMP VSS {8e-15*sw_fox_cap}
CDL0 DL0 VSS {3e-15*sw_fox_cap}
CDLB0 DLB0 VSS {3e-15*sw_fox_cap}
COUT0 OUT0 VSS {4e-15*sw_fox_cap}
COUTB0 OUTB0 VSS {4e-15*sw_fox_cap}
CDL1 DL1 VSS {3e-15*sw_fox_cap}
CDLB1 DLB1 VSS {3e-15*sw_fox_cap}
COUT1 OUT1 VSS {4e-15*sw_fox_cap}
COUTB1 OUTB1 VSS {4e-15*sw_fox_cap}
CDL2 DL2 VSS {3e-15*sw_fox_cap}
CDLB2 DLB2 VSS {3e-15*sw_fox_cap}
COUT2 OUT2 VSS {4e-15*sw_fox_cap}
COUTB2 OUTB2 VSS {4e-15*sw_fox_cap}
CDL3 DL3 VSS {3e-15*sw_fox_cap}
CDLB3 DLB3 VSS {3e-15*sw_fox_cap}
COUT3 OUT3 VSS {4e-15*sw_fox_cap}
COUTB3 OUTB3 VSS {4e-15*sw_fox_cap}
CDL4 DL4 VSS {3e-15*sw_fox_cap}
CDLB4 DLB4 VSS {3e-15*sw_fox_cap}
COUT4 OUT4 VSS {4e-15*sw_fox_cap}
COUTB4 OUTB4 VSS {4e-15*sw_fox_cap}
CDL5 DL5 VSS {3e-15*sw_fox_cap}
CDLB5 DLB5 VSS {3e-15*sw_fox_cap}
COUT5 OUT5 VSS {4e-15*sw_fox_cap}
COUTB5 OUTB5 VSS {4e-15*sw_fox_cap}
CDL6 DL6 VSS {3e-15*sw_fox_cap}
CDLB6 DLB6 VSS {3e-15*sw_fox_cap}
COUT6 OUT6 VSS {4e-15*sw_fox_cap}
COUTB6 OUTB6 VSS {4e-15*sw_fox_cap}
CDL7 DL7 VSS {3e-15*sw_fox_cap}
CDLB7 DLB7 VSS {3e-15*sw_fox_cap}
COUT7 OUT7 VSS {4e-15*sw_fox_cap}
COUTB7 OUTB7 VSS {4e-15*sw_fox_cap}
CDL8 DL8 VSS {3e-15*sw_fox_cap}
CDLB8 DLB8 VSS {3e-15*sw_fox_cap}
COUT8 OUT8 VSS {4e-15*sw_fox_cap}
COUTB8 OUTB8 VSS {4e-15*sw_fox_cap}
CDL9 DL9 VSS {3e-15*sw_fox_cap}
CDLB9 DLB9 VSS {3e-15*sw_fox_cap}
COUT9 OUT9 VSS {4e-15*sw_fox_cap}
COUTB9 OUTB9 VSS {4e-15*sw_fox_cap}
CDL10 DL10 VSS {3e-15*sw_fox_cap}
CDLB10 DLB10 VSS {3e-15*sw_fox_cap}
COUT10 OUT10 VSS {4e-15*sw_fox_cap}
COUTB10 OUTB10 VSS {4e-15*sw_fox_cap}
CDL11 DL11 VSS {3e-15*sw_fox_cap}
CDLB11 DLB11 VSS {3e-15*sw_fox_cap}
COUT11 OUT11 VSS {4e-15*sw_fox_cap}
COUTB11 OUTB11 VSS {4e-15*sw_fox_cap}
CDL12 DL12 VSS {3e-15*sw_fox_cap}
CDLB12 DLB12 VSS {3e-15*sw_fox_cap}
COUT12 OUT12 VSS {4e-15*sw_fox_cap}
COUTB12 OUTB12 VSS {4e-15*sw_fox_cap}
CDL13 DL13 VSS {3e-15*sw_fox_cap}
CDLB13 DLB13 VSS {3e-15*sw_fox_cap}
COUT13 OUT13 VSS {4e-15*sw_fox_cap}
COUTB13 OUTB13 VSS {4e-15*sw_fox_cap}
CDL14 DL14 VSS {3e-15*sw_fox_cap}
CDLB14 DLB14 VSS {3e-15*sw_fox_cap}
COUT14 OUT14 VSS {4e-15*sw_fox_cap}
COUTB14 OUTB14 VSS {4e-15*sw_fox_cap}
CDL15 DL15 VSS {3e-15*sw_fox_cap}
CDLB15 DLB15 VSS {3e-15*sw_fox_cap}
COUT15 OUT15 VSS {4e-15*sw_fox_cap}
COUTB15 OUTB15 VSS {4e-15*sw_fox_cap}
.ends sram16x16
