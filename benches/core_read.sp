* column pair read at +60 mV and -60 mV on both columns, controls from kit buffers
* 60 mV is about twice the built-in offset of the skewed amplifier, so a wrong decision here means the
* drawn skew is larger than intended. Reads (column 0, column 1): (+,+), (-,-), (+,-), (-,+).

.param dv = 0.06

VSUPPLY vddp 0 {vdd}

* precharge in the first 2.2 ns of every cycle, SAISO 120 ps ahead of SAE, read 2.2 ns after SAE
VPCH pch_s 0 pwl(0 0 2.2n 0 2.25n {vdd} 9.2n {vdd} 9.25n 0 11.2n 0 11.25n {vdd} 18.2n {vdd} 18.25n 0
+ 20.2n 0 20.25n {vdd} 27.2n {vdd} 27.25n 0 29.2n 0 29.25n {vdd})
VISO iso_s 0 pwl(0 0 5.5n 0 5.55n {vdd} 8.2n {vdd} 8.25n 0 14.5n 0 14.55n {vdd} 17.2n {vdd} 17.25n 0
+ 23.5n 0 23.55n {vdd} 26.2n {vdd} 26.25n 0 32.5n 0 32.55n {vdd} 35.2n {vdd} 35.25n 0)
VSAE sae_s 0 pwl(0 0 5.62n 0 5.67n {vdd} 8.0n {vdd} 8.05n 0 14.62n 0 14.67n {vdd} 17.0n {vdd} 17.05n 0
+ 23.62n 0 23.67n {vdd} 26.0n {vdd} 26.05n 0 32.62n 0 32.67n {vdd} 35.0n {vdd} 35.05n 0)
XBPCH pch_s 0 0 vddp vddp pch_b sky130_fd_sc_hd__buf_4
XBISO iso_s 0 0 vddp vddp saiso sky130_fd_sc_hd__buf_4
XBSAE sae_s 0 0 vddp vddp sae sky130_fd_sc_hd__buf_4
XBWEN 0 0 0 vddp vddp wen sky130_fd_sc_hd__buf_4

* bitline inputs through 20 kOhm onto 20 fF, set during each precharge
VBL0 bl0_s 0 pwl(0 {vdd} 0.3n {vdd} 9.3n {vdd} 9.35n {vdd-dv} 18.3n {vdd-dv} 18.35n {vdd} 27.3n {vdd} 27.35n {vdd-dv})
VBLB0 blb0_s 0 pwl(0 {vdd-dv} 9.3n {vdd-dv} 9.35n {vdd} 18.3n {vdd} 18.35n {vdd-dv} 27.3n {vdd-dv} 27.35n {vdd})
VBL1 bl1_s 0 pwl(0 {vdd} 9.3n {vdd} 9.35n {vdd-dv} 27.3n {vdd-dv} 27.35n {vdd})
VBLB1 blb1_s 0 pwl(0 {vdd-dv} 9.3n {vdd-dv} 9.35n {vdd} 27.3n {vdd} 27.35n {vdd-dv})
RBL0 bl0_s bl0 20k
RBLB0 blb0_s blb0 20k
RBL1 bl1_s bl1 20k
RBLB1 blb1_s blb1 20k
CBL0 bl0 0 20f
CBLB0 blb0 0 20f
CBL1 bl1 0 20f
CBLB1 blb1 0 20f

XDUT bl0 blb0 bl1 blb1 pch_b saiso sae wen vddp 0 vddp 0 out0 outb0 out1 outb1 vddp 0 column_pair

* each output drives one output_bit input (its pull-up and pull-down gates) and the macro's wire estimate
XLP0 vddp out0 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN0 0 out0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLPB0 vddp outb0 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNB0 0 outb0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLP1 vddp out1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN1 0 out1 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLPB1 vddp outb1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLNB1 0 outb1 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
COUT0 out0 0 {4e-15*sw_fox_cap}
COUTB0 outb0 0 {4e-15*sw_fox_cap}
COUT1 out1 0 {4e-15*sw_fox_cap}
COUTB1 outb1 0 {4e-15*sw_fox_cap}

.control
save out0 outb0 out1 outb1
tran 10p 36n
let supply = @vsupply[dc]
let errors = 0
let margin = 1

* read 1: column 0 +60 mV, column 1 +60 mV
meas tran out0_1 find v(out0) at=7.8n
meas tran outb0_1 find v(outb0) at=7.8n
let split = (out0_1 - outb0_1) / supply
if split < 0.8
  let errors = errors + 1
end
if split < margin
  let margin = split
end
meas tran out1_1 find v(out1) at=7.8n
meas tran outb1_1 find v(outb1) at=7.8n
let split = (out1_1 - outb1_1) / supply
if split < 0.8
  let errors = errors + 1
end
if split < margin
  let margin = split
end

* read 2: column 0 -60 mV, column 1 -60 mV
meas tran out0_2 find v(out0) at=16.8n
meas tran outb0_2 find v(outb0) at=16.8n
let split = (-out0_2 + outb0_2) / supply
if split < 0.8
  let errors = errors + 1
end
if split < margin
  let margin = split
end
meas tran out1_2 find v(out1) at=16.8n
meas tran outb1_2 find v(outb1) at=16.8n
let split = (-out1_2 + outb1_2) / supply
if split < 0.8
  let errors = errors + 1
end
if split < margin
  let margin = split
end

* read 3: column 0 +60 mV, column 1 -60 mV
meas tran out0_3 find v(out0) at=25.8n
meas tran outb0_3 find v(outb0) at=25.8n
let split = (out0_3 - outb0_3) / supply
if split < 0.8
  let errors = errors + 1
end
if split < margin
  let margin = split
end
meas tran out1_3 find v(out1) at=25.8n
meas tran outb1_3 find v(outb1) at=25.8n
let split = (-out1_3 + outb1_3) / supply
if split < 0.8
  let errors = errors + 1
end
if split < margin
  let margin = split
end

* read 4: column 0 -60 mV, column 1 +60 mV
meas tran out0_4 find v(out0) at=34.8n
meas tran outb0_4 find v(outb0) at=34.8n
let split = (-out0_4 + outb0_4) / supply
if split < 0.8
  let errors = errors + 1
end
if split < margin
  let margin = split
end
meas tran out1_4 find v(out1) at=34.8n
meas tran outb1_4 find v(outb1) at=34.8n
let split = (out1_4 - outb1_4) / supply
if split < 0.8
  let errors = errors + 1
end
if split < margin
  let margin = split
end

echo "core_errors = $&errors"
echo "core_split_min = $&margin"
.endc
.end
