* replica column and sense timing chain
.subckt replica RWL PCH_B WISO SAISO SAE VDD VDDP VSS
* K = 4 replica cells discharge RBL four times faster than a cell does its bitline
XR0 RBL RWL VDD VSS replica_cell
XR1 RBL RWL VDD VSS replica_cell
XR2 RBL RWL VDD VSS replica_cell
XR3 RBL RWL VDD VSS replica_cell
XR4 RBL VSS VDD VSS replica_cell
XR5 RBL VSS VDD VSS replica_cell
XR6 RBL VSS VDD VSS replica_cell
XR7 RBL VSS VDD VSS replica_cell
XR8 RBL VSS VDD VSS replica_cell
XR9 RBL VSS VDD VSS replica_cell
XR10 RBL VSS VDD VSS replica_cell
XR11 RBL VSS VDD VSS replica_cell
XR12 RBL VSS VDD VSS replica_cell
XR13 RBL VSS VDD VSS replica_cell
XR14 RBL VSS VDD VSS replica_cell
XR15 RBL VSS VDD VSS replica_cell

* precharge, as on a bitline
XMPRE RBL PCH_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dummies giving RBL the junctions of a real bitline: equalizer, write driver, pass gate
XDEQ RBL VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDWD RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPASS RBL VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CRBL RBL VSS {4e-15*sw_fox_cap}

* detector, trips near VDD/2
XDETP DET RBL VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDETN DET RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SAISO = DET or SAE or WISO: rises two stages after DET, and falls only after SAE has fallen
XNO1 NO1 DET VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=2.28
XNO2 NO2 SAE NO1 VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.28 as=0.28 pd=2.28 ps=2.28
XNO3 NSAISO WISO NO2 VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=2.28 ps=4.58
* DET's pull-down is the one that starts a read, so it is three times the others
XNN1 NSAISO DET VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNN2 NSAISO SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNN3 NSAISO WISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* drives 32 pass-gate pfets and the SAISO wire, about 80 fF. Sized so that SAISO passes 0.8 VDD
* before SAE reaches 0.2 VDD, when the tails start to conduct; at half that width the pass gates
* were still on for the first 60 to 90 ps of regeneration.
XSIP SAISO NSAISO VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSIN SAISO NSAISO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* two-stage delay from DET to SAE, so the pass gates are off before the tails turn on
XD1P DETB DET VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD1N DETB DET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P DETD DETB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2N DETD DETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SAE = DET and DETD: late to rise, but falls one stage after DET
XNA1 NSAE DET VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2 NSAE DETD VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA3 NSAE DETD NA VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.18 pd=3.18 ps=1.58
XNA4 NA DET VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.18 as=0.377 pd=1.58 ps=3.18
* drives 16 tails of 4 um and the SAE wire, about 140 fF
XSEP SAE NSAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSEN SAE NSAE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends replica

* one replica cell: QB is tied to VDD, so the cell always pulls RBL low when its wordline is high
.subckt replica_cell RBL WL VDD VSS
XPG RBL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPD Q VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPU Q VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends replica_cell
