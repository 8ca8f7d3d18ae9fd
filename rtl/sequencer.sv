// Always-on wake-up sequencer of the macro, on VDD.
//
// The first edge that samples PD high drops READY, and the next one raises
// CLAMP, drops ISO_B and turns the header off. Once PD is sampled low, READY,
// CLAMP and ISO_B return at the (WAKE + 1)-th such edge. Every register sits
// behind a kit clock gate that stops while the header is off, and the
// periphery clock CLKP is CLK gated by READY.
module sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    input  logic [1:0] WAKE,
    output logic       READY,
    output logic       CLAMP,
    output logic       ISO_B,
    output logic       HDR_OFF,
    output logic       CLKP
);

    logic       ready;
    logic       off;
    logic [1:0] count;
    logic       register_clock;
    logic       count_reset_n;

    // Header and clock gates
    assign HDR_OFF = off & PD;

    sky130_fd_sc_hd__dlclkp_1 register_gate (
        .CLK  (CLK),
        .GATE (!HDR_OFF),
        .GCLK (register_clock)
    );

    sky130_fd_sc_hd__dlclkp_1 periphery_gate (
        .CLK  (CLK),
        .GATE (ready),
        .GCLK (CLKP)
    );

    // Ready and off
    always_ff @(posedge register_clock or negedge RST_N) begin
        if (!RST_N) begin
            ready <= 1'b0;
            off   <= 1'b1;
        end else if (PD) begin
            if (ready) ready <= 1'b0;
            else       off   <= 1'b1;
        end else if (!ready && count >= WAKE) begin
            ready <= 1'b1;
            off   <= 1'b0;
        end
    end

    // Wake count
    // The edges that sample PD high while the header is off are not clocked,
    // so the count is cleared asynchronously by HDR_OFF to let it start over
    // when PD rises again during a wake-up.
    assign count_reset_n = RST_N & !HDR_OFF;

    always_ff @(posedge register_clock or negedge count_reset_n) begin
        if (!count_reset_n)
            count <= 2'd0;
        else if (PD)
            count <= 2'd0;
        else if (!ready && count < WAKE)
            count <= count + 2'd1;
    end

    assign READY = ready;
    assign CLAMP = off;
    assign ISO_B = !off;

endmodule
