* column_pair, flat as extracted: devices renumbered, inner nets named by path
.subckt column_pair VSS VDDP OUTB1 OUT1 OUTB0 OUT0 DB1 D1 DB0 D0 WEN SAE SAISO PCH_B BLB1 BL1 BLB0 BL0
X0 XSA0_TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8
+ ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X1 VDDP XSA1_SAOUTB XSA1_SAOUT VDDP sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2e+06u l=300000u
X2 BL0 SAISO XSA0_SAOUT VDDP sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 OUTB0 XSA0_SAOUT VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=420000u l=150000u
X4 XWD1_MID DB1 BL1 VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.29 ps=2.58 w=1 l=0.15
X5 OUTB1 XSA1_SAOUT VDDP VDDP sky130_fd_pr__pfet_01v8
+ ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=840000u l=150000u
X6 XWD1_MID WEN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.29 ps=2.58 w=1 l=0.15
X7 VDDP XSA0_SAOUTB XSA0_SAOUT VDDP sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2e+06u l=300000u
X8 OUT0 XSA0_SAOUTB VDDP VDDP sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X9 OUT0 XSA0_SAOUTB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=420000u l=150000u
X10 VSS SAE XSA1_TAIL VSS sky130_fd_pr__nfet_01v8
+ ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X11 XSA1_SAOUT XSA1_SAOUTB XSA1_TAIL VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X12 OUTB0 XSA0_SAOUT VDDP VDDP sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X13 XWD0_MIDB D0 BLB0 VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.29 ps=2.58 w=1e+06u l=150000u
X14 BL0 PCH_B VDDP VDDP sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X15 OUT1 XSA1_SAOUTB VDDP VDDP sky130_fd_pr__pfet_01v8
+ ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=840000u l=150000u
X16 VDDP XSA0_SAOUT XSA0_SAOUTB VDDP sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=0.3
X17 BLB1 D1 XWD1_MIDB VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.14 ps=1.28 w=1e+06u l=150000u
X18 XSA0_SAOUT XSA0_SAOUTB XSA0_TAIL VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X19 VDDP VDDP XSA1_SAOUT VDDP sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=420000u l=150000u
X20 OUT1 XSA1_SAOUTB VSS VSS sky130_fd_pr__nfet_01v8
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X21 XSA0_SAOUTB XSA0_SAOUT XSA0_TAIL VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X22 VSS XSA1_SAOUT OUTB1 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X23 XWD0_MID WEN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.29 ps=2.58 w=1e+06u l=150000u
X24 XSA1_SAOUT XSA1_SAOUTB XSA1_TAIL VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X25 VDDP XSA0_SAOUT XSA0_SAOUTB VDDP sky130_fd_pr__pfet_01v8
+ ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2e+06u l=300000u
X26 BLB1 SAISO XSA1_SAOUTB VDDP sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X27 BLB0 PCH_B VDDP VDDP sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=840000u l=150000u
X28 XSA1_TAIL XSA1_SAOUT XSA1_SAOUTB VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X29 XSA0_SAOUT XSA0_SAOUTB VDDP VDDP sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2e+06u l=300000u
X30 XSA1_SAOUTB XSA1_SAOUT VDDP VDDP sky130_fd_pr__pfet_01v8
+ ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=0.3
X31 XSA0_SAOUTB SAISO BLB0 VDDP sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1e+06u l=150000u
X32 XSA1_SAOUT VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X33 XSA0_SAOUT VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=420000u l=150000u
X34 VDDP VDDP XSA0_SAOUT VDDP sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X35 BL1 PCH_B BLB1 VDDP sky130_fd_pr__pfet_01v8
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=420000u l=150000u
X36 BL0 PCH_B BLB0 VDDP sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X37 VSS WEN XWD1_MIDB VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.14 ps=1.28 w=1e+06u l=150000u
X38 BL1 SAISO XSA1_SAOUT VDDP sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X39 XSA1_SAOUT VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=420000u l=150000u
X40 VDDP XSA1_SAOUT XSA1_SAOUTB VDDP sky130_fd_pr__pfet_01v8
+ ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=0.3
X41 XSA0_SAOUTB XSA0_SAOUT XSA0_TAIL VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X42 BL0 DB0 XWD0_MID VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.14 ps=1.28 w=1 l=0.15
X43 VDDP XSA1_SAOUTB XSA1_SAOUT VDDP sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2e+06u l=300000u
X44 BLB1 PCH_B VDDP VDDP sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X45 BL1 PCH_B VDDP VDDP sky130_fd_pr__pfet_01v8
+ ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=840000u l=150000u
X46 XSA1_TAIL XSA1_SAOUT XSA1_SAOUTB VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X47 XSA0_SAOUT VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=420000u l=150000u
X48 XWD0_MIDB WEN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.29 ps=2.58 w=1 l=0.15
X49 XSA0_TAIL XSA0_SAOUTB XSA0_SAOUT VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
C0 XSA0_SAOUT VSS 0.01f
C1 XSA0_SAOUTB VSS 0.01f
C2 XSA1_SAOUT VSS 0.01f
C3 XSA1_SAOUTB VSS 0.01f
C4 XSA0_TAIL VSS 0.01f
.ends
