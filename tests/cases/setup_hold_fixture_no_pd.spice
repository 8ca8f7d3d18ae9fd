* the fixture's input drivers and Q loads with the PD driver left out
XBCLK clk_s 0 0 vdrv vdrv clk sky130_fd_sc_hd__clkbuf_4
XBEN en_s 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
XBWE we_s 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
XBA0 a0_s 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
XBA1 a1_s 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
XBA2 a2_s 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
XBA3 a3_s 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
XBD0 d0_s 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2
XBD1 d1_s 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2
XBD2 d2_s 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_2
XBD3 d3_s 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_2
XBD4 d4_s 0 0 vdrv vdrv d4 sky130_fd_sc_hd__buf_2
XBD5 d5_s 0 0 vdrv vdrv d5 sky130_fd_sc_hd__buf_2
XBD6 d6_s 0 0 vdrv vdrv d6 sky130_fd_sc_hd__buf_2
XBD7 d7_s 0 0 vdrv vdrv d7 sky130_fd_sc_hd__buf_2
XBD8 d8_s 0 0 vdrv vdrv d8 sky130_fd_sc_hd__buf_2
XBD9 d9_s 0 0 vdrv vdrv d9 sky130_fd_sc_hd__buf_2
XBD10 d10_s 0 0 vdrv vdrv d10 sky130_fd_sc_hd__buf_2
XBD11 d11_s 0 0 vdrv vdrv d11 sky130_fd_sc_hd__buf_2
XBD12 d12_s 0 0 vdrv vdrv d12 sky130_fd_sc_hd__buf_2
XBD13 d13_s 0 0 vdrv vdrv d13 sky130_fd_sc_hd__buf_2
XBD14 d14_s 0 0 vdrv vdrv d14 sky130_fd_sc_hd__buf_2
XBD15 d15_s 0 0 vdrv vdrv d15 sky130_fd_sc_hd__buf_2
XBRST_N rst_n_s 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
XBWAKE0 0 0 0 vdrv vdrv wake0 sky130_fd_sc_hd__buf_2
XBWAKE1 0 0 0 vdrv vdrv wake1 sky130_fd_sc_hd__buf_2
XQL0 0 q0 0 0 vdrv vdrv qff0 sky130_fd_sc_hd__dfxtp_1
CQ0 q0 0 10f
XQL1 0 q1 0 0 vdrv vdrv qff1 sky130_fd_sc_hd__dfxtp_1
CQ1 q1 0 10f
XQL2 0 q2 0 0 vdrv vdrv qff2 sky130_fd_sc_hd__dfxtp_1
CQ2 q2 0 10f
XQL3 0 q3 0 0 vdrv vdrv qff3 sky130_fd_sc_hd__dfxtp_1
CQ3 q3 0 10f
XQL4 0 q4 0 0 vdrv vdrv qff4 sky130_fd_sc_hd__dfxtp_1
CQ4 q4 0 10f
XQL5 0 q5 0 0 vdrv vdrv qff5 sky130_fd_sc_hd__dfxtp_1
CQ5 q5 0 10f
XQL6 0 q6 0 0 vdrv vdrv qff6 sky130_fd_sc_hd__dfxtp_1
CQ6 q6 0 10f
XQL7 0 q7 0 0 vdrv vdrv qff7 sky130_fd_sc_hd__dfxtp_1
CQ7 q7 0 10f
XQL8 0 q8 0 0 vdrv vdrv qff8 sky130_fd_sc_hd__dfxtp_1
CQ8 q8 0 10f
XQL9 0 q9 0 0 vdrv vdrv qff9 sky130_fd_sc_hd__dfxtp_1
CQ9 q9 0 10f
XQL10 0 q10 0 0 vdrv vdrv qff10 sky130_fd_sc_hd__dfxtp_1
CQ10 q10 0 10f
XQL11 0 q11 0 0 vdrv vdrv qff11 sky130_fd_sc_hd__dfxtp_1
CQ11 q11 0 10f
XQL12 0 q12 0 0 vdrv vdrv qff12 sky130_fd_sc_hd__dfxtp_1
CQ12 q12 0 10f
XQL13 0 q13 0 0 vdrv vdrv qff13 sky130_fd_sc_hd__dfxtp_1
CQ13 q13 0 10f
XQL14 0 q14 0 0 vdrv vdrv qff14 sky130_fd_sc_hd__dfxtp_1
CQ14 q14 0 10f
XQL15 0 q15 0 0 vdrv vdrv qff15 sky130_fd_sc_hd__dfxtp_1
CQ15 q15 0 10f
