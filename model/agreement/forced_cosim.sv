// -----------------------------------------------------------------------------
// forced_cosim.sv  --  controller with forced decisions, d_cosim wrapper
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Inputs: clk, en and the six bits of the below-target cycle count, most
// significant first. The forced decisions change at the rising clock edge:
// a strobe of its own, or a delay inside the logic, made ngspice's Icarus
// shim report time reversals. The controller sits in its own d_cosim wrapper,
// so its pins and activity dump are those of the regulator's benches.
module dcm_forced_cosim (
    input  wire [7:0]  din,
    output wire [19:0] dout_high,
    output wire [2:0]  dout_low
);

    wire        clk = (din[7] === 1'b1);
    wire [5:0]  below_cycles;
    wire [18:0] controller_low;
    wire        above_target, above_lower, above_upper;
    wire        ready = controller_low[2];
    wire        cal   = controller_low[3];

    for (genvar i = 0; i < 6; i++) begin : below_bit
        assign below_cycles[i] = (din[i] === 1'b1);
    end

    dcm_decision_pattern pattern (
        .clk,
        .strobe       (clk),
        .ready,
        .below_cycles,
        .above_target,
        .above_lower,
        .above_upper
    );

    dcm_controller_cosim controller_pins (
        .din       ({din[7], din[6], above_target, above_lower, above_upper}),
        .dout_high (dout_high),
        .dout_low  (controller_low)
    );

    assign dout_low = {ready, cal, above_target};

endmodule
