// -----------------------------------------------------------------------------
// reset_test.sv  --  power-up from unknown state with EN low
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_test;

    // -------------------------------------------------------------------------
    // Timing
    // -------------------------------------------------------------------------
    localparam int RESET_CYCLES = 8;        // EN low, clock running
    localparam real POWER_UP    = 3.0;      // ns, EN high and clock stopped
    localparam int READY_CYCLES = 20;       // from EN to ready, at most
    localparam int RUN_CYCLES   = 60;

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------
    // Every flop and latch starts at X, with EN high and the clock stopped,
    // as a part may power up. The decisions stay X through reset as well,
    // because the outputs must not depend on them there.
    logic        clk = 1'b0;
    logic        en  = 1'b1;
    bit          clock_running = 1'b0;
    logic        above_target = 1'bx;
    logic        above_lower  = 1'bx;
    logic        above_upper  = 1'bx;
    logic [3:0]  phase_clk;
    logic [15:0] word;
    logic [4:0]  trim_target, trim_lower, trim_upper;
    logic        cal, ready, clamp_source_en, clamp_sink_en;

    always #2.5 if (clock_running) clk = ~clk;

    dcm_controller controller (.*);

    wire [38:0] outputs = {phase_clk, word, trim_target, trim_lower, trim_upper,
                           cal, ready, clamp_source_en, clamp_sink_en};

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    logic [38:0] unknown_bits = '0;
    bit          checking     = 1'b0;
    int          failures     = 0;

    // sampled on both clock edges and on every output change
    always @(clk or outputs)
        if (checking)
            for (int i = 0; i < 39; i++)
                if ($isunknown(outputs[i]))
                    unknown_bits[i] = 1'b1;

    initial begin
        int cycles;
        int unknown_count;

        // EN low clears ready, cal and the clamp enables with no clock
        #(POWER_UP) en = 1'b0;
        #0.5;
        if ({cal, ready, clamp_source_en, clamp_sink_en} !== 4'b0) begin
            failures++;
            $display("reset: FAIL cal, ready and clamp enables %b with EN low and no clock",
                     {cal, ready, clamp_source_en, clamp_sink_en});
        end

        // the rest within the EN-low time, clock running
        clock_running = 1'b1;
        repeat (RESET_CYCLES) @(posedge clk);
        #0.1 checking = 1'b1;
        if (outputs !== {4'b0, 16'b0, 5'd16, 5'd16, 5'd16, 4'b0} && !$isunknown(outputs)) begin
            failures++;
            $display("reset: FAIL outputs not at their reset values: %b", outputs);
        end

        // comparators are reset by the bench before EN rises
        above_target = 1'b0;
        above_lower  = 1'b1;
        above_upper  = 1'b0;
        repeat (2) @(posedge clk);
        #1.3 en = 1'b1;

        cycles = 0;
        while (ready !== 1'b1 && cycles < READY_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        if (ready !== 1'b1) begin
            failures++;
            $display("reset: FAIL ready did not rise within %0d cycles", READY_CYCLES);
        end

        repeat (RUN_CYCLES) @(posedge clk);

        unknown_count = 0;
        for (int i = 0; i < 39; i++)
            unknown_count += unknown_bits[i];
        if (unknown_count != 0)
            $display("reset: unknown output bits %b", unknown_bits);
        $display("reset_failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_count);
        $finish;
    end

endmodule
