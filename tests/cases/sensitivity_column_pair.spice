* column pair for the device groups: two amplifiers, one precharge and one write driver
.subckt column_pair BL0 BLB0 BL1 BLB1 PCH_B SAISO SAE WEN D0 DB0 D1 DB1 OUT0 OUTB0 OUT1 OUTB1 VDDP VSS
XPCH0 BL0 BLB0 PCH_B VDDP precharge
XWD0 BL0 BLB0 D0 DB0 WEN VSS write_driver
XSA0 BL0 BLB0 SAISO SAE OUT0 OUTB0 VDDP VSS sense_amp
XSA1 BL1 BLB1 SAISO SAE OUT1 OUTB1 VDDP VSS sense_amp
.ends column_pair

.subckt precharge BL BLB PCH_B VDDP
XMP BL PCH_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEQ BL PCH_B BLB VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends precharge

.subckt write_driver BL BLB D DB WEN VSS
XMD BL DB MID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.28
XME MID WEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.28 ps=2.58
.ends write_driver

.subckt sense_amp BL BLB SAISO SAE OUT OUTB VDDP VSS
XMPASS BL SAISO SAOUT VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPASSB BLB SAISO SAOUTB VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUP1 SAOUT SAOUTB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMUP2 SAOUT SAOUTB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMUPB1 SAOUTB SAOUT VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMUPB2 SAOUTB SAOUT VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMDN1 SAOUT SAOUTB TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN2 TAIL SAOUTB SAOUT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDNB1 SAOUTB SAOUT TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDNB2 SAOUTB SAOUT TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSKEW1 SAOUT VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSKEW2 SAOUT VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSKEW3 SAOUT VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP OUT SAOUTB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMON OUT SAOUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOPB OUTB SAOUT VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMONB OUTB SAOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sense_amp
