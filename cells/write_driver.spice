* write driver
.subckt write_driver BL BLB D DB WEN VSS
* stacked pull-downs; 1 um each flips a cell within the write pulse at fs_cold
XMD BL DB MID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.28
XME MID WEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.28 ps=2.58
XMDB BLB D MIDB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.28
XMEB MIDB WEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.28 ps=2.58
.ends write_driver
