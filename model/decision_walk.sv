// -----------------------------------------------------------------------------
// decision_walk.sv  --  random-walk comparator decisions for logic tests
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The output level walks in steps of the window, with an occasional jump
// across it, so every override, hold and blanking case comes up. While the
// inputs are shorted the decisions are contradictory, and they stay so until
// the first falling edge after calibration ends, so nothing may act on them.
module dcm_decision_walk (
    input  logic clk,
    input  logic strobe,                   // rises when a decision is presented
    input  logic cal,
    input  logic ready,
    input  int   seed,
    output logic above_target,
    output logic above_lower,
    output logic above_upper
);

    int level = 0;
    int state;
    bit stale = 1'b0;
    bit running = 1'b0;
    bit next_target;
    bit next_lower;
    bit next_upper;

    initial begin
        state        = seed;
        above_target = 1'b0;
        above_lower  = 1'b1;
        above_upper  = 1'b0;
    end

    always @(negedge clk) begin
        if (cal === 1'b1)
            stale = 1'b1;
        running = running || ready === 1'b1;
        if (running) begin
            if ($urandom(state) % 16 == 0)
                level = ($urandom(state) % 2) ? 4 : -4;
            else
                level += int'($urandom(state) % 3) - 1;
            level = (level > 4) ? 4 : (level < -4) ? -4 : level;
        end
        if (stale) begin
            next_target = 1'b1;
            next_lower  = 1'b0;
            next_upper  = 1'b1;
        end else begin
            next_target = level > 0 || (level == 0 && $urandom(state) % 2);
            next_lower  = level > -2;
            next_upper  = level >= 2;
        end
        if (cal !== 1'b1)
            stale = 1'b0;
    end

    // No delay of its own, as the pattern of forced runs
    always @(posedge strobe) begin
        above_target <= next_target;
        above_lower  <= next_lower;
        above_upper  <= next_upper;
    end

endmodule
