* control: input hold delays and latches, precharge, wordline enable and write pulse, of kit cells
.subckt control CLKP EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SAE
+ PCH_B WLEN RD WISO WEN AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ DLB0 DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 DLB8 DLB9 DLB10 DLB11 DLB12 DLB13 DLB14 DLB15 VDDP VSS
* clock tree: one branch for the 22 latch gates, one for the access logic
XCKA CLKP VSS VSS VDDP VDDP CKL sky130_fd_sc_hd__clkbuf_8
XCKB CLKP VSS VSS VDDP VDDP CK sky130_fd_sc_hd__clkbuf_4

* hold delays. CKL closes the latches a clock gate and a buffer after CLK, later than a register on
* the same edge can change an input, so every input is delayed into its latch.
XHA0 A0 VSS VSS VDDP VDDP A0H sky130_fd_sc_hd__dlygate4sd3_1
XHA1 A1 VSS VSS VDDP VDDP A1H sky130_fd_sc_hd__dlygate4sd3_1
XHA2 A2 VSS VSS VDDP VDDP A2H sky130_fd_sc_hd__dlygate4sd3_1
XHA3 A3 VSS VSS VDDP VDDP A3H sky130_fd_sc_hd__dlygate4sd3_1
XHEN EN VSS VSS VDDP VDDP ENH sky130_fd_sc_hd__dlygate4sd3_1
XHWE WE VSS VSS VDDP VDDP WEH sky130_fd_sc_hd__dlygate4sd3_1
XHD0 D0 VSS VSS VDDP VDDP D0H sky130_fd_sc_hd__dlygate4sd3_1
XHD1 D1 VSS VSS VDDP VDDP D1H sky130_fd_sc_hd__dlygate4sd3_1
XHD2 D2 VSS VSS VDDP VDDP D2H sky130_fd_sc_hd__dlygate4sd3_1
XHD3 D3 VSS VSS VDDP VDDP D3H sky130_fd_sc_hd__dlygate4sd3_1
XHD4 D4 VSS VSS VDDP VDDP D4H sky130_fd_sc_hd__dlygate4sd3_1
XHD5 D5 VSS VSS VDDP VDDP D5H sky130_fd_sc_hd__dlygate4sd3_1
XHD6 D6 VSS VSS VDDP VDDP D6H sky130_fd_sc_hd__dlygate4sd3_1
XHD7 D7 VSS VSS VDDP VDDP D7H sky130_fd_sc_hd__dlygate4sd3_1
XHD8 D8 VSS VSS VDDP VDDP D8H sky130_fd_sc_hd__dlygate4sd3_1
XHD9 D9 VSS VSS VDDP VDDP D9H sky130_fd_sc_hd__dlygate4sd3_1
XHD10 D10 VSS VSS VDDP VDDP D10H sky130_fd_sc_hd__dlygate4sd3_1
XHD11 D11 VSS VSS VDDP VDDP D11H sky130_fd_sc_hd__dlygate4sd3_1
XHD12 D12 VSS VSS VDDP VDDP D12H sky130_fd_sc_hd__dlygate4sd3_1
XHD13 D13 VSS VSS VDDP VDDP D13H sky130_fd_sc_hd__dlygate4sd3_1
XHD14 D14 VSS VSS VDDP VDDP D14H sky130_fd_sc_hd__dlygate4sd3_1
XHD15 D15 VSS VSS VDDP VDDP D15H sky130_fd_sc_hd__dlygate4sd3_1

* input latches, transparent while the clock is low, so the decode settles before the edge
XLA0 A0H CKL VSS VSS VDDP VDDP AL0 sky130_fd_sc_hd__dlxtn_1
XLA1 A1H CKL VSS VSS VDDP VDDP AL1 sky130_fd_sc_hd__dlxtn_1
XLA2 A2H CKL VSS VSS VDDP VDDP AL2 sky130_fd_sc_hd__dlxtn_1
XLA3 A3H CKL VSS VSS VDDP VDDP AL3 sky130_fd_sc_hd__dlxtn_1
XLEN ENH CKL VSS VSS VDDP VDDP ENL sky130_fd_sc_hd__dlxtn_1
XLWE WEH CKL VSS VSS VDDP VDDP WEL sky130_fd_sc_hd__dlxtn_1
XLD0 D0H CKL VSS VSS VDDP VDDP DL0 DLB0 sky130_fd_sc_hd__dlxbn_1
XLD1 D1H CKL VSS VSS VDDP VDDP DL1 DLB1 sky130_fd_sc_hd__dlxbn_1
XLD2 D2H CKL VSS VSS VDDP VDDP DL2 DLB2 sky130_fd_sc_hd__dlxbn_1
XLD3 D3H CKL VSS VSS VDDP VDDP DL3 DLB3 sky130_fd_sc_hd__dlxbn_1
XLD4 D4H CKL VSS VSS VDDP VDDP DL4 DLB4 sky130_fd_sc_hd__dlxbn_1
XLD5 D5H CKL VSS VSS VDDP VDDP DL5 DLB5 sky130_fd_sc_hd__dlxbn_1
XLD6 D6H CKL VSS VSS VDDP VDDP DL6 DLB6 sky130_fd_sc_hd__dlxbn_1
XLD7 D7H CKL VSS VSS VDDP VDDP DL7 DLB7 sky130_fd_sc_hd__dlxbn_1
XLD8 D8H CKL VSS VSS VDDP VDDP DL8 DLB8 sky130_fd_sc_hd__dlxbn_1
XLD9 D9H CKL VSS VSS VDDP VDDP DL9 DLB9 sky130_fd_sc_hd__dlxbn_1
XLD10 D10H CKL VSS VSS VDDP VDDP DL10 DLB10 sky130_fd_sc_hd__dlxbn_1
XLD11 D11H CKL VSS VSS VDDP VDDP DL11 DLB11 sky130_fd_sc_hd__dlxbn_1
XLD12 D12H CKL VSS VSS VDDP VDDP DL12 DLB12 sky130_fd_sc_hd__dlxbn_1
XLD13 D13H CKL VSS VSS VDDP VDDP DL13 DLB13 sky130_fd_sc_hd__dlxbn_1
XLD14 D14H CKL VSS VSS VDDP VDDP DL14 DLB14 sky130_fd_sc_hd__dlxbn_1
XLD15 D15H CKL VSS VSS VDDP VDDP DL15 DLB15 sky130_fd_sc_hd__dlxbn_1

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
