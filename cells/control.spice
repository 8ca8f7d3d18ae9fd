* control: input latches, precharge, wordline enable and write pulse, of kit cells
.subckt control CLKP EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SAE
+ PCH_B WLEN RD WISO WEN AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ DLB0 DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 DLB8 DLB9 DLB10 DLB11 DLB12 DLB13 DLB14 DLB15 VDDP VSS
* clock tree: one branch for the 22 latch gates, one for the access logic
XCKA CLKP VSS VSS VDDP VDDP CKL sky130_fd_sc_hd__clkbuf_8
XCKB CLKP VSS VSS VDDP VDDP CK sky130_fd_sc_hd__clkbuf_4

* input latches, transparent while the clock is low, so the decode settles before the edge
XLA0 A0 CKL VSS VSS VDDP VDDP AL0 sky130_fd_sc_hd__dlxtn_1
XLA1 A1 CKL VSS VSS VDDP VDDP AL1 sky130_fd_sc_hd__dlxtn_1
XLA2 A2 CKL VSS VSS VDDP VDDP AL2 sky130_fd_sc_hd__dlxtn_1
XLA3 A3 CKL VSS VSS VDDP VDDP AL3 sky130_fd_sc_hd__dlxtn_1
XLEN EN CKL VSS VSS VDDP VDDP ENL sky130_fd_sc_hd__dlxtn_1
XLWE WE CKL VSS VSS VDDP VDDP WEL sky130_fd_sc_hd__dlxtn_1
XLD0 D0 CKL VSS VSS VDDP VDDP DL0 DLB0 sky130_fd_sc_hd__dlxbn_1
XLD1 D1 CKL VSS VSS VDDP VDDP DL1 DLB1 sky130_fd_sc_hd__dlxbn_1
XLD2 D2 CKL VSS VSS VDDP VDDP DL2 DLB2 sky130_fd_sc_hd__dlxbn_1
XLD3 D3 CKL VSS VSS VDDP VDDP DL3 DLB3 sky130_fd_sc_hd__dlxbn_1
XLD4 D4 CKL VSS VSS VDDP VDDP DL4 DLB4 sky130_fd_sc_hd__dlxbn_1
XLD5 D5 CKL VSS VSS VDDP VDDP DL5 DLB5 sky130_fd_sc_hd__dlxbn_1
XLD6 D6 CKL VSS VSS VDDP VDDP DL6 DLB6 sky130_fd_sc_hd__dlxbn_1
XLD7 D7 CKL VSS VSS VDDP VDDP DL7 DLB7 sky130_fd_sc_hd__dlxbn_1
XLD8 D8 CKL VSS VSS VDDP VDDP DL8 DLB8 sky130_fd_sc_hd__dlxbn_1
XLD9 D9 CKL VSS VSS VDDP VDDP DL9 DLB9 sky130_fd_sc_hd__dlxbn_1
XLD10 D10 CKL VSS VSS VDDP VDDP DL10 DLB10 sky130_fd_sc_hd__dlxbn_1
XLD11 D11 CKL VSS VSS VDDP VDDP DL11 DLB11 sky130_fd_sc_hd__dlxbn_1
XLD12 D12 CKL VSS VSS VDDP VDDP DL12 DLB12 sky130_fd_sc_hd__dlxbn_1
XLD13 D13 CKL VSS VSS VDDP VDDP DL13 DLB13 sky130_fd_sc_hd__dlxbn_1
XLD14 D14 CKL VSS VSS VDDP VDDP DL14 DLB14 sky130_fd_sc_hd__dlxbn_1
XLD15 D15 CKL VSS VSS VDDP VDDP DL15 DLB15 sky130_fd_sc_hd__dlxbn_1

* precharge off while the clock is high; drives 51 precharge gates
XPCH CK VSS VSS VDDP VDDP PCH_B sky130_fd_sc_hd__buf_8

* wordline enable, dropped by SAE in a read and held for the clock-high phase in a write
XWLA SAE CK ENL VSS VSS VDDP VDDP WLENI sky130_fd_sc_hd__and3b_1
XWLB WLENI VSS VSS VDDP VDDP WLEN sky130_fd_sc_hd__buf_8
XRD WEL ENL VSS VSS VDDP VDDP RD sky130_fd_sc_hd__and2b_1

* write: WISO isolates the sense amplifiers at once, and the write pulse follows two buffers later
XWIS CK ENL WEL VSS VSS VDDP VDDP WISO sky130_fd_sc_hd__and3_1
XWEA WISO VSS VSS VDDP VDDP WENI sky130_fd_sc_hd__buf_2
XWEB WENI VSS VSS VDDP VDDP WEN sky130_fd_sc_hd__buf_8
.ends control
