// Self-checking testbench of the wake-up sequencer
`timescale 1ns / 1ps

module sequencer_tb;

    logic       clk = 1'b0;
    logic       reset_n = 1'b1;
    logic       power_down = 1'b0;
    logic [1:0] wake = 2'd0;
    wire        ready;
    wire        clamp;
    wire        iso_b;
    wire        header_off;
    wire        periphery_clock;

    sequencer dut (
        .CLK     (clk),
        .RST_N   (reset_n),
        .PD      (power_down),
        .WAKE    (wake),
        .READY   (ready),
        .CLAMP   (clamp),
        .ISO_B   (iso_b),
        .HDR_OFF (header_off),
        .CLKP    (periphery_clock)
    );

    // 100 MHz, rising edges at 5, 15, 25 ns
    always #5 clk = ~clk;

    // Tallies
    int   failures = 0;
    int   checks = 0;
    logic after_reset = 1'b0;
    logic [4:0] unknown_seen = 5'b0;

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    function automatic int count_ones(input logic [4:0] bits);
        int total = 0;
        for (int i = 0; i < 5; i++)
            if (bits[i]) total++;
        return total;
    endfunction

    // Reference model, updated at every rising edge
    logic model_ready = 1'b0;
    logic model_off = 1'b1;
    int   low_edges = 0;
    logic expect_periphery_pulse = 1'b0;
    logic expect_register_pulse = 1'b0;
    int   register_pulses = 0;
    int   pulses_at_fall = 0;

    int   wakeups [4] = '{0, 0, 0, 0};
    int   restarts = 0;
    int   resets = 0;

    always @(negedge reset_n) begin
        resets++;
        model_ready = 1'b0;
        model_off = 1'b1;
        low_edges = 0;
    end

    // Gated register clock
    // It must stay low while the header is off, to keep the clock power of
    // the flops out of the power-down current.
    always @(posedge dut.register_clock) begin
        register_pulses++;
        check(!(clamp === 1'b1 && power_down === 1'b1),
              "register clock pulses while CLAMP and PD are both high");
    end

    always @(negedge clk)
        pulses_at_fall = register_pulses;

    always @(posedge clk) begin
        expect_periphery_pulse = model_ready;
        expect_register_pulse = !(model_off && power_down);
        if (reset_n) begin
            if (power_down) begin
                if (model_ready) model_ready = 1'b0;
                else             model_off = 1'b1;
                if (low_edges > 0) restarts++;
                low_edges = 0;
            end else if (!model_ready) begin
                low_edges++;
                if (low_edges >= int'(wake) + 1) begin
                    model_ready = 1'b1;
                    model_off = 1'b0;
                    wakeups[wake]++;
                end
            end
        end

        // Clock high
        #1.5;
        compare("after the edge");
        check(periphery_clock === expect_periphery_pulse,
              $sformatf("CLKP is %b after the edge, expected %b", periphery_clock, expect_periphery_pulse));
        check((register_pulses - pulses_at_fall) == int'(expect_register_pulse),
              $sformatf("%0d register clock pulses at the edge, expected %0d",
                        register_pulses - pulses_at_fall, expect_register_pulse));

        // After PD and RST_N may have moved
        #2;
        compare("after PD moved");

        // Clock low
        #3.5;
        compare("in the low phase");
        check(periphery_clock === 1'b0, "CLKP is high while CLK is low");
    end

    task automatic compare(input string when);
        if (after_reset)
            unknown_seen |= {$isunknown(ready), $isunknown(clamp), $isunknown(iso_b),
                             $isunknown(header_off), $isunknown(periphery_clock)};
        check(ready === model_ready, $sformatf("READY is %b %s, expected %b", ready, when, model_ready));
        check(clamp === model_off, $sformatf("CLAMP is %b %s, expected %b", clamp, when, model_off));
        check(iso_b === !model_off, $sformatf("ISO_B is %b %s, expected %b", iso_b, when, !model_off));
        check(header_off === (model_off & power_down),
              $sformatf("HDR_OFF is %b %s, expected %b", header_off, when, model_off & power_down));
    endtask

    // Stimulus steps
    // Every step returns 2 ns after a rising edge, the latest time at which
    // PD may change, and keeps what the outputs showed 1.5 ns after that edge.
    // The kit's flip-flop models switch 1 ns after the edge with UNIT_DELAY,
    // so the same bench also serves a gate-level netlist.
    logic seen_ready;
    logic seen_clamp;
    logic seen_iso_b;
    logic seen_header;
    logic seen_pulse;

    task automatic step;
        @(posedge clk);
        #1.5;
        seen_ready = ready;
        seen_clamp = clamp;
        seen_iso_b = iso_b;
        seen_header = header_off;
        seen_pulse = periphery_clock;
        #0.5;
    endtask

    // Count edges until READY, checking that the periphery stays off
    task automatic expect_ready_after(input int edges, input string what);
        int   counted = 0;
        logic clamp_at_start = clamp;
        do begin
            step();
            counted++;
            if (seen_ready !== 1'b1) begin
                check(seen_pulse === 1'b0, $sformatf("%s: CLKP pulses during the wake-up", what));
                check(seen_clamp === clamp_at_start && seen_iso_b === !clamp_at_start,
                      $sformatf("%s: CLAMP or ISO_B moved before READY", what));
            end
        end while (seen_ready !== 1'b1 && counted < 8);
        check(counted == edges,
              $sformatf("%s: READY at edge %0d, expected %0d", what, counted, edges));
        check(seen_pulse === 1'b0, $sformatf("%s: CLKP pulses at the READY edge", what));
        check(seen_clamp === 1'b0 && seen_iso_b === 1'b1,
              $sformatf("%s: CLAMP and ISO_B do not return with READY", what));
        step();
        check(seen_pulse === 1'b1, $sformatf("%s: no CLKP pulse at the edge after READY", what));
    endtask

    // Enter power-down from READY, with an access on the power-down edge
    task automatic enter_power_down(input string what);
        power_down = 1'b1;
        step();
        check(seen_pulse === 1'b1, $sformatf("%s: no CLKP pulse for the access on the power-down edge", what));
        check(seen_ready === 1'b0, $sformatf("%s: READY still high after the power-down edge", what));
        check(seen_clamp === 1'b0 && seen_iso_b === 1'b1 && seen_header === 1'b0,
              $sformatf("%s: CLAMP, ISO_B or the header moved at the first power-down edge", what));
        step();
        check(seen_pulse === 1'b0, $sformatf("%s: CLKP pulses at the second power-down edge", what));
        check(seen_clamp === 1'b1 && seen_iso_b === 1'b0 && seen_header === 1'b1,
              $sformatf("%s: periphery not off at the second power-down edge", what));
    endtask

    task automatic release_power_down(input string what);
        power_down = 1'b0;
        #0.5;
        check(header_off === 1'b0, $sformatf("%s: header not on as soon as PD falls", what));
    endtask

    task automatic power_cycle(input logic [1:0] code, input int held);
        string what = $sformatf("WAKE = %0d", code);
        wake = code;
        enter_power_down(what);
        repeat (held) step();
        release_power_down(what);
        expect_ready_after(int'(code) + 1, what);
    endtask

    // Pseudo-random stimulus with a fixed seed
    logic [15:0] lfsr = 16'hace1;

    function automatic logic [15:0] next_lfsr(input logic [15:0] value);
        return {value[14:0], value[15] ^ value[13] ^ value[12] ^ value[10]};
    endfunction

    task automatic random_cycles(input int cycles);
        for (int i = 0; i < cycles; i++) begin
            lfsr = next_lfsr(lfsr);
            if (lfsr[2:0] == 3'd0)
                power_down = !power_down;
            if (lfsr[8:4] == 5'd0)
                wake = lfsr[10:9];
            if (lfsr[15:11] == 5'd0)
                reset_n = 1'b0;
            else if (!reset_n && lfsr[12])
                reset_n = 1'b1;
            step();
        end
    endtask

    initial begin
        // Power-on reset with PD low
        #1 reset_n = 1'b0;
        #1 after_reset = 1'b1;
        repeat (3) step();
        #2 reset_n = 1'b1;
        expect_ready_after(1, "release of reset, WAKE = 0");

        // Every WAKE code
        for (int code = 0; code < 4; code++)
            power_cycle(2'(code), 3);
        power_cycle(2'd3, 0);

        // PD high for one edge only, so the header never turns off
        wake = 2'd2;
        power_down = 1'b1;
        step();
        check(seen_pulse === 1'b1 && seen_ready === 1'b0, "single PD edge: READY and the access");
        power_down = 1'b0;
        check(clamp === 1'b0 && header_off === 1'b0, "single PD edge: periphery turned off");
        expect_ready_after(3, "single PD edge, WAKE = 2");

        // PD back high during the count, for two edges and then one
        wake = 2'd3;
        enter_power_down("restart");
        release_power_down("restart");
        repeat (2) step();
        power_down = 1'b1;
        #0.5 check(header_off === 1'b1, "restart: header not off as soon as PD rises again");
        repeat (2) step();
        release_power_down("restart");
        expect_ready_after(4, "restart after two PD edges, WAKE = 3");

        enter_power_down("restart");
        release_power_down("restart");
        step();
        power_down = 1'b1;
        step();
        release_power_down("restart");
        expect_ready_after(4, "restart after one PD edge, WAKE = 3");

        // Reset in the middle of a wake-up
        wake = 2'd2;
        enter_power_down("reset");
        release_power_down("reset");
        step();
        #2 reset_n = 1'b0;
        #1.5 check(ready === 1'b0 && clamp === 1'b1 && iso_b === 1'b0, "reset: not in power-down at once");
        step();
        #2 reset_n = 1'b1;
        expect_ready_after(3, "reset during the wake-up, WAKE = 2");

        // Reset while ready, and released with PD high
        wake = 2'd1;
        reset_n = 1'b0;
        #1.5 check(ready === 1'b0 && clamp === 1'b1, "reset while ready: READY still high");
        step();
        power_down = 1'b1;
        step();
        reset_n = 1'b1;
        repeat (3) step();
        check(seen_header === 1'b1 && seen_ready === 1'b0, "reset released with PD high: header not off");
        release_power_down("reset with PD high");
        expect_ready_after(2, "reset released with PD high, WAKE = 1");

        // Random sequence against the model
        random_cycles(2000);
        power_down = 1'b0;
        reset_n = 1'b1;
        repeat (6) step();

        $display("checks %0d, wake-ups by WAKE code %0d %0d %0d %0d, restarts %0d, resets %0d",
                 checks, wakeups[0], wakeups[1], wakeups[2], wakeups[3], restarts, resets);
        $display("RESULT failures=%0d unknown_outputs=%0d", failures, count_ones(unknown_seen));
        $finish;
    end

endmodule
