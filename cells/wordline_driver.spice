* wordline drivers, 16 rows and the replica wordline
.subckt wordline_driver SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ WLEN RD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDDP VSS
XW0 SEL0 WLEN WL0 VDDP VSS wordline_stage
XW1 SEL1 WLEN WL1 VDDP VSS wordline_stage
XW2 SEL2 WLEN WL2 VDDP VSS wordline_stage
XW3 SEL3 WLEN WL3 VDDP VSS wordline_stage
XW4 SEL4 WLEN WL4 VDDP VSS wordline_stage
XW5 SEL5 WLEN WL5 VDDP VSS wordline_stage
XW6 SEL6 WLEN WL6 VDDP VSS wordline_stage
XW7 SEL7 WLEN WL7 VDDP VSS wordline_stage
XW8 SEL8 WLEN WL8 VDDP VSS wordline_stage
XW9 SEL9 WLEN WL9 VDDP VSS wordline_stage
XW10 SEL10 WLEN WL10 VDDP VSS wordline_stage
XW11 SEL11 WLEN WL11 VDDP VSS wordline_stage
XW12 SEL12 WLEN WL12 VDDP VSS wordline_stage
XW13 SEL13 WLEN WL13 VDDP VSS wordline_stage
XW14 SEL14 WLEN WL14 VDDP VSS wordline_stage
XW15 SEL15 WLEN WL15 VDDP VSS wordline_stage
* the replica wordline only rises in a read
XWR RD WLEN RWL VDDP VSS wordline_stage
.ends wordline_driver

* NAND2 and inverter; the inverter drives 32 pass gates and the wire, about 40 fF
.subckt wordline_stage SEL WLEN WL VDDP VSS
XNP1 WLB SEL VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNP2 WLB WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNN1 WLB WLEN NM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.28
XNN2 NM SEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.28 ps=2.58
XIP WL WLB VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XIN WL WLB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends wordline_stage
