* balanced latch-type sense amplifier, the skewed one without its skew devices
.subckt sense_amp_balanced BL BLB SAISO SAE OUT OUTB VDDP VSS
* pass gates, off once SAISO rises so the latch regenerates on its own nodes;
* the kit draws 16.3 mV for one, but they move the offset by 0.03 mV per mV
XMPASS BL SAISO SAOUT VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPASSB BLB SAISO SAOUTB VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mup pair, two fingers a side for the common centroid. The kit draws 9.39 mV
* for one 1.2 um by 0.3 um finger, but Mup carries under 1% of the offset
* variance (it turns on only after Mdown has decided), so it stays small
* to keep the latch nodes light.
XMUP1 SAOUT SAOUTB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMUP2 SAOUT SAOUTB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMUPB1 SAOUTB SAOUT VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMUPB2 SAOUTB SAOUT VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98

* Mdown pair, two 4 um by 0.5 um fingers a side in a cross-quad. The offset
* is 98% Mdown mismatch (latch sensitivity bench), so its area sets the sigma:
* the kit draws 2.63 mV for one such finger (40 samples at tt), 1.86 mV a side,
* where the former 2 um by 0.3 um finger drew 6.42 mV. l=0.5 keeps the ss_cold
* access time near 2.4 ns, inside the 3.0 ns that bounds a longer channel.
XMDN1 SAOUT SAOUTB TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN2 SAOUT SAOUTB TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDNB1 SAOUTB SAOUT TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDNB2 SAOUTB SAOUT TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 4 um: a 6 um tail gave the same sigma (retune attempts in the design notes)
XMTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58


* output inverters, one on each node so both see the same gate load
XMOP OUT SAOUTB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMON OUT SAOUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOPB OUTB SAOUT VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMONB OUTB SAOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sense_amp_balanced
