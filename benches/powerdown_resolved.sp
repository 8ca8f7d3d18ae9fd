* powerdown with every read on the bounded step, outside CI: shows which reads the powerdown bench must resolve
.include ../cells/sram16x16.spice
.include ../cells/array.spice

* supplies: the macro through a small series resistance, the bench's drivers and loads apart
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
VDRV vdrv 0 {vdd}

* stimulus, through kit buffers for real edges
.include powerdown_stimulus.spice

XDUT clk en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd wake0 wake1 rst_n ready vdd 0 sram16x16
* the step bound over every read
.param every_read=1
.include fixture.spice

* Bench only: VDDP decays in milliseconds at the cold corners, far beyond this run, so it is
* discharged while the clock is stopped. It is released before the current is measured and settles
* where the leakage of header and periphery holds it, as after a long power-down.
XBDIS dis_s 0 0 vdrv vdrv dis sky130_fd_sc_hd__buf_2
XMDIS xdut.vddp dis 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.option klu bypass=1
.tran 0.2n 530n 0 1n
.end
