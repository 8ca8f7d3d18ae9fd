* drivers, loads and probes around the macro, shared by the pattern and powerdown benches
* every input from a kit buffer on the bench's own supply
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
XBPD pd_s 0 0 vdrv vdrv pd sky130_fd_sc_hd__buf_2
XBRST_N rst_n_s 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
* WAKE = 0
XBWAKE0 0 0 0 vdrv vdrv wake0 sky130_fd_sc_hd__buf_2
XBWAKE1 0 0 0 vdrv vdrv wake1 sky130_fd_sc_hd__buf_2

* each Q loads a kit flip-flop and 10 fF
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

* Step bound over the reads that RESOLVE marks, or over every read where the deck sets every_read = 1,
* bench only. Between breakpoints ngspice can cross a whole read in steps of 60 to 250 ps, which moves
* the access time and the split. While the gate below is open, two 14 GHz sources in quadrature on
* capacitors of their own hold the step near 9 ps and load no node of the macro. The gate opens at the
* rising CLK of a read, where the clock ramp has just cut the step, so the pair takes hold at once. It
* closes once SAE, delayed through 0.5 ns, is high and no amplifier output or bit of Q is between its rails.
.func rising(x, level) {0.5 * (1 + tanh((x - level) / (0.01 * vdd)))}
.func mid(x) {rising(x, 0.05 * vdd) * (1 - rising(x, 0.95 * vdd))}
.func clip(x) {min(1, max(0, x))}
BSAE sae_copy 0 V = v(xdut.sae)
RSAE sae_copy sae_late 500
CSAE sae_late 0 1p
BGATE read_gate 0 V = rising(max(v(resolve_s), every_read * vdd), 0.5 * vdd) * rising(v(xdut.rd), 0.5 * vdd) * rising(v(clk), 0.5 * vdd)
+ * clip(1 - rising(v(sae_late), 0.5 * vdd)
+ + mid(v(q0)) + mid(v(q1)) + mid(v(q2)) + mid(v(q3))
+ + mid(v(q4)) + mid(v(q5)) + mid(v(q6)) + mid(v(q7))
+ + mid(v(q8)) + mid(v(q9)) + mid(v(q10)) + mid(v(q11))
+ + mid(v(q12)) + mid(v(q13)) + mid(v(q14)) + mid(v(q15))
+ + mid(v(xdut.out0)) + mid(v(xdut.outb0)) + mid(v(xdut.out1)) + mid(v(xdut.outb1))
+ + mid(v(xdut.out2)) + mid(v(xdut.outb2)) + mid(v(xdut.out3)) + mid(v(xdut.outb3))
+ + mid(v(xdut.out4)) + mid(v(xdut.outb4)) + mid(v(xdut.out5)) + mid(v(xdut.outb5))
+ + mid(v(xdut.out6)) + mid(v(xdut.outb6)) + mid(v(xdut.out7)) + mid(v(xdut.outb7))
+ + mid(v(xdut.out8)) + mid(v(xdut.outb8)) + mid(v(xdut.out9)) + mid(v(xdut.outb9))
+ + mid(v(xdut.out10)) + mid(v(xdut.outb10)) + mid(v(xdut.out11)) + mid(v(xdut.outb11))
+ + mid(v(xdut.out12)) + mid(v(xdut.outb12)) + mid(v(xdut.out13)) + mid(v(xdut.outb13))
+ + mid(v(xdut.out14)) + mid(v(xdut.outb14)) + mid(v(xdut.out15)) + mid(v(xdut.outb15)))
BSTEPS step_sin 0 V = v(read_gate) * sin(6.283185307 * 14e9 * time)
CSTEPS step_sin 0 1p
BSTEPC step_cos 0 V = v(read_gate) * cos(6.283185307 * 14e9 * time)
CSTEPC step_cos 0 1p

* probes: saved, then written for python3 -m wursense.measure. The latch nodes are named as in the
* column pair's extraction (xsa0_saout), which signoff leaves unmapped below the macro's level.
.control
set traces = ( v(clk) v(pd) v(ready) v(vdd) i(vsup) v(xdut.sae) v(xdut.saiso) v(xdut.vddp) )
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set traces = ( $traces v(q$n) v(xdut.bl$n) v(xdut.blb$n) )
end
set traces = ( $traces v(xdut.xcp0.xsa0_saout) v(xdut.xcp0.xsa0_saoutb) v(xdut.xcp0.xsa1_saout) v(xdut.xcp0.xsa1_saoutb) )
set traces = ( $traces v(xdut.xcp1.xsa0_saout) v(xdut.xcp1.xsa0_saoutb) v(xdut.xcp1.xsa1_saout) v(xdut.xcp1.xsa1_saoutb) )
set traces = ( $traces v(xdut.xcp2.xsa0_saout) v(xdut.xcp2.xsa0_saoutb) v(xdut.xcp2.xsa1_saout) v(xdut.xcp2.xsa1_saoutb) )
set traces = ( $traces v(xdut.xcp3.xsa0_saout) v(xdut.xcp3.xsa0_saoutb) v(xdut.xcp3.xsa1_saout) v(xdut.xcp3.xsa1_saoutb) )
set traces = ( $traces v(xdut.xcp4.xsa0_saout) v(xdut.xcp4.xsa0_saoutb) v(xdut.xcp4.xsa1_saout) v(xdut.xcp4.xsa1_saoutb) )
set traces = ( $traces v(xdut.xcp5.xsa0_saout) v(xdut.xcp5.xsa0_saoutb) v(xdut.xcp5.xsa1_saout) v(xdut.xcp5.xsa1_saoutb) )
set traces = ( $traces v(xdut.xcp6.xsa0_saout) v(xdut.xcp6.xsa0_saoutb) v(xdut.xcp6.xsa1_saout) v(xdut.xcp6.xsa1_saoutb) )
set traces = ( $traces v(xdut.xcp7.xsa0_saout) v(xdut.xcp7.xsa0_saoutb) v(xdut.xcp7.xsa1_saout) v(xdut.xcp7.xsa1_saoutb) )
save $traces
run
set wr_singlescale
set wr_vecnames
wrdata waveforms.dat $traces
shell sh $ROOT/scripts/cpu_seconds.sh
.endc
