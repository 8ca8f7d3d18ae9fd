* pattern: a checkerboard and its inverse written and read back, one word a cycle at 100 MHz
.include ../cells/sram16x16.spice
.include ../cells/array.spice

* supplies: the macro through a small series resistance, the bench's drivers and loads apart
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
VDRV vdrv 0 {vdd}

* stimulus, through kit buffers for real edges
.include pattern_stimulus.spice

XDUT clk en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd wake0 wake1 rst_n ready vdd 0 sram16x16
* the step bound over the reads that the stimulus marks
.param every_read=0
.include fixture.spice

.option klu bypass=1
.tran 0.2n 660n 0 1n
.end
