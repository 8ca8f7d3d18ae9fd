* output latches: NAND set-reset latches on VDD, cleared and blocked by ISO_B
.subckt output_latch OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15
+ OUTB0 OUTB1 OUTB2 OUTB3 OUTB4 OUTB5 OUTB6 OUTB7 OUTB8 OUTB9 OUTB10 OUTB11 OUTB12 OUTB13 OUTB14 OUTB15
+ SAE ISO_B Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS
* ISO_B buffer, 48 gate loads
XIB1P ISON ISO_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB1N ISON ISO_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB2P ISOL ISON VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XIB2N ISOL ISON VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* capture window: SAE and not isolated; SAE never rises in a write, so Q holds through it
XENAP1 ENB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XENAP2 ENB ISOL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XENAN1 ENB SAE ENM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENAN2 ENM ISOL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENIP EN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XENIN EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

XB0 OUT0 OUTB0 EN ISOL Q0 VDD VSS output_bit
XB1 OUT1 OUTB1 EN ISOL Q1 VDD VSS output_bit
XB2 OUT2 OUTB2 EN ISOL Q2 VDD VSS output_bit
XB3 OUT3 OUTB3 EN ISOL Q3 VDD VSS output_bit
XB4 OUT4 OUTB4 EN ISOL Q4 VDD VSS output_bit
XB5 OUT5 OUTB5 EN ISOL Q5 VDD VSS output_bit
XB6 OUT6 OUTB6 EN ISOL Q6 VDD VSS output_bit
XB7 OUT7 OUTB7 EN ISOL Q7 VDD VSS output_bit
XB8 OUT8 OUTB8 EN ISOL Q8 VDD VSS output_bit
XB9 OUT9 OUTB9 EN ISOL Q9 VDD VSS output_bit
XB10 OUT10 OUTB10 EN ISOL Q10 VDD VSS output_bit
XB11 OUT11 OUTB11 EN ISOL Q11 VDD VSS output_bit
XB12 OUT12 OUTB12 EN ISOL Q12 VDD VSS output_bit
XB13 OUT13 OUTB13 EN ISOL Q13 VDD VSS output_bit
XB14 OUT14 OUTB14 EN ISOL Q14 VDD VSS output_bit
XB15 OUT15 OUTB15 EN ISOL Q15 VDD VSS output_bit
.ends output_latch

* one bit: OUT high sets Q, OUTB high clears it; both low holds
.subckt output_bit OUT OUTB EN ISOL Q VDD VSS
XSP1 SN OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP2 SN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1 SN OUT SM VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XSN2 SM EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XRP1 RN OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP2 RN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN1 RN OUTB RM VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XRN2 RM EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* Q drives the pin: a flip-flop, 10 fF and the route
XQP1 Q SN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XQP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XQN1 Q SN QM VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XQN2 QM QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XBP1 QB RN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP3 QB ISOL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN1 QB RN BM1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XBN2 BM1 Q BM2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XBN3 BM2 ISOL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends output_bit
