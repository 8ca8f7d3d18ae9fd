* 4-to-16 row decoder of kit cells
.subckt decoder A0 A1 A2 A3 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 VDDP VSS
* complements
XINV0 A0 VSS VSS VDDP VDDP AB0 sky130_fd_sc_hd__inv_1
XINV1 A1 VSS VSS VDDP VDDP AB1 sky130_fd_sc_hd__inv_1
XINV2 A2 VSS VSS VDDP VDDP AB2 sky130_fd_sc_hd__inv_1
XINV3 A3 VSS VSS VDDP VDDP AB3 sky130_fd_sc_hd__inv_1

* predecode, active low: PL from A1 A0, PH from A3 A2, each drives four NOR inputs
XPL0 AB0 AB1 VSS VSS VDDP VDDP PL0 sky130_fd_sc_hd__nand2_1
XPL1 A0 AB1 VSS VSS VDDP VDDP PL1 sky130_fd_sc_hd__nand2_1
XPL2 AB0 A1 VSS VSS VDDP VDDP PL2 sky130_fd_sc_hd__nand2_1
XPL3 A0 A1 VSS VSS VDDP VDDP PL3 sky130_fd_sc_hd__nand2_1
XPH0 AB2 AB3 VSS VSS VDDP VDDP PH0 sky130_fd_sc_hd__nand2_1
XPH1 A2 AB3 VSS VSS VDDP VDDP PH1 sky130_fd_sc_hd__nand2_1
XPH2 AB2 A3 VSS VSS VDDP VDDP PH2 sky130_fd_sc_hd__nand2_1
XPH3 A2 A3 VSS VSS VDDP VDDP PH3 sky130_fd_sc_hd__nand2_1

* row selects
XSEL0 PL0 PH0 VSS VSS VDDP VDDP SEL0 sky130_fd_sc_hd__nor2_1
XSEL1 PL1 PH0 VSS VSS VDDP VDDP SEL1 sky130_fd_sc_hd__nor2_1
XSEL2 PL2 PH0 VSS VSS VDDP VDDP SEL2 sky130_fd_sc_hd__nor2_1
XSEL3 PL3 PH0 VSS VSS VDDP VDDP SEL3 sky130_fd_sc_hd__nor2_1
XSEL4 PL0 PH1 VSS VSS VDDP VDDP SEL4 sky130_fd_sc_hd__nor2_1
XSEL5 PL1 PH1 VSS VSS VDDP VDDP SEL5 sky130_fd_sc_hd__nor2_1
XSEL6 PL2 PH1 VSS VSS VDDP VDDP SEL6 sky130_fd_sc_hd__nor2_1
XSEL7 PL3 PH1 VSS VSS VDDP VDDP SEL7 sky130_fd_sc_hd__nor2_1
XSEL8 PL0 PH2 VSS VSS VDDP VDDP SEL8 sky130_fd_sc_hd__nor2_1
XSEL9 PL1 PH2 VSS VSS VDDP VDDP SEL9 sky130_fd_sc_hd__nor2_1
XSEL10 PL2 PH2 VSS VSS VDDP VDDP SEL10 sky130_fd_sc_hd__nor2_1
XSEL11 PL3 PH2 VSS VSS VDDP VDDP SEL11 sky130_fd_sc_hd__nor2_1
XSEL12 PL0 PH3 VSS VSS VDDP VDDP SEL12 sky130_fd_sc_hd__nor2_1
XSEL13 PL1 PH3 VSS VSS VDDP VDDP SEL13 sky130_fd_sc_hd__nor2_1
XSEL14 PL2 PH3 VSS VSS VDDP VDDP SEL14 sky130_fd_sc_hd__nor2_1
XSEL15 PL3 PH3 VSS VSS VDDP VDDP SEL15 sky130_fd_sc_hd__nor2_1
.ends decoder
