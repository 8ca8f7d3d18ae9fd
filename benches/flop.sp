* clock-to-Q of the kit flop that drives the macro's inputs from the processor's clock
* CLK through the same clock buffer as the macro's own CLK in the benches, and Q loaded by one
* transparent input latch, as at the macro's pins. Edge 2 launches a rising Q, edge 3 a falling one.

VSUPPLY vdd 0 {vdd}
VCLK clk_s 0 pwl(0 0 2n 0 2.2n {vdd} 7n {vdd} 7.2n 0 12n 0 12.2n {vdd} 17n {vdd} 17.2n 0
+ 22n 0 22.2n {vdd} 27n {vdd} 27.2n 0)
VD d_s 0 pwl(0 0 5n 0 5.2n {vdd} 15n {vdd} 15.2n 0)
XBCLK clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
XBD d_s 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
XFLOP clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

* the macro's input latch, held transparent as it is while CLK is low
XLOAD q 0 0 0 vdd vdd latched sky130_fd_sc_hd__dlxtn_1

.control
save clk q
tran 1p 30n
let half = @vsupply[dc] / 2
meas tran edge2 when v(clk)=half rise=2
meas tran edge3 when v(clk)=half rise=3
meas tran q_rise when v(q)=half rise=1 td=10n
meas tran q_fall when v(q)=half fall=1 td=20n
let rise_ns = (q_rise - edge2) * 1e9
let fall_ns = (q_fall - edge3) * 1e9
let least_ns = rise_ns
if fall_ns < least_ns
  let least_ns = fall_ns
end
echo "clock_to_q_rise_ns = $&rise_ns"
echo "clock_to_q_fall_ns = $&fall_ns"
echo "clock_to_q_ns = $&least_ns"
.endc
.end
