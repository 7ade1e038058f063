// -----------------------------------------------------------------------------
// decision_pattern.sv  --  forced comparator decisions for open-loop runs
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dcm_decision_pattern (
    input  logic       clk,
    input  logic       strobe,              // rises when a decision is presented
    input  logic       ready,
    input  logic [5:0] below_cycles,
    output logic       above_target,
    output logic       above_lower,
    output logic       above_upper
);

    // Each phase turns every fourth cycle, so this period of eight gives
    // every phase one step up and one step down.
    localparam logic [7:0] PATTERN = 8'b0011_1100;

    int   count = 0;
    logic next_target = 1'b0;

    initial begin
        above_target = 1'b0;
        above_lower  = 1'b1;
        above_upper  = 1'b0;
    end

    // below target until the codes are near the load, then balanced
    always @(negedge clk) begin
        if (ready !== 1'b1)
            count = 0;
        else
            count = count + 1;
        if (ready !== 1'b1 || count <= below_cycles)
            next_target = 1'b0;
        else
            next_target = PATTERN[7 - (count - below_cycles - 1) % 8];
    end

    // No delay of its own: ngspice's Icarus shim cannot take back an event
    // that the logic scheduled ahead of the analog time.
    always @(posedge strobe)
        above_target <= next_target;

endmodule
