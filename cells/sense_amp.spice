* skewed latch-type sense amplifier
.subckt sense_amp BL BLB SAISO SAE OUT OUTB VDDP VSS
* pass gates, off once SAISO rises so the latch regenerates on its own nodes
XMPASS BL SAISO SAOUT VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPASSB BLB SAISO SAOUTB VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mup pair, two fingers a side for the common centroid, 0.72 um2 a side
XMUP1 SAOUT SAOUTB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMUP2 SAOUT SAOUTB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMUPB1 SAOUTB SAOUT VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMUPB2 SAOUTB SAOUT VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98

* Mdown pair, 1.2 um2 a side for about 3 mV of threshold sigma
* l=0.3 rather than longer: regeneration time goes as l squared at fixed area
XMDN1 SAOUT SAOUTB TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN2 SAOUT SAOUTB TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDNB1 SAOUTB SAOUT TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDNB2 SAOUTB SAOUT TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* skew, n = 3 unit off pfets on SAOUT; gate and source on VDDP so nothing leaks in power-down
* their drain junctions slow SAOUT, which puts the built-in offset near -27 mV at tt
XMSKEW1 SAOUT VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSKEW2 SAOUT VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSKEW3 SAOUT VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters, one on each node so both see the same gate load
XMOP OUT SAOUTB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMON OUT SAOUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOPB OUTB SAOUT VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMONB OUTB SAOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sense_amp
