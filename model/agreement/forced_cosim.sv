// -----------------------------------------------------------------------------
// forced_cosim.sv  --  controller with forced decisions, d_cosim wrapper
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Inputs: clk, en and the six bits of the below-target cycle count, most
// significant first. The forced decisions change at the rising clock edge:
// a strobe of its own, or a delay inside the logic, made ngspice's Icarus
// shim report time reversals. Outputs as in dcm_controller_cosim.sv, each port within
// the 32 bits that ngspice's Icarus shim takes.
module dcm_forced_cosim (
    input  wire [7:0]  din,
    output wire [19:0] dout_high,
    output wire [2:0]  dout_low
);

    wire [7:0]  din_known;
    wire [3:0]  phase_clk;
    wire [15:0] word;
    wire [4:0]  trim_target, trim_lower, trim_upper;
    wire        cal, ready, clamp_source_en, clamp_sink_en;
    wire        above_target, above_lower, above_upper;

    for (genvar i = 0; i < 8; i++) begin : input_bit
        assign din_known[i] = (din[i] === 1'b1);
    end

    dcm_decision_pattern pattern (
        .clk          (din_known[7]),
        .strobe       (din_known[7]),
        .ready        (ready),
        .below_cycles (din_known[5:0]),
        .above_target (above_target),
        .above_lower  (above_lower),
        .above_upper  (above_upper)
    );

    dcm_controller controller (
        .clk             (din_known[7]),
        .en              (din_known[6]),
        .above_target    (above_target),
        .above_lower     (above_lower),
        .above_upper     (above_upper),
        .phase_clk       (phase_clk),
        .word            (word),
        .trim_target     (trim_target),
        .trim_lower      (trim_lower),
        .trim_upper      (trim_upper),
        .cal             (cal),
        .ready           (ready),
        .clamp_source_en (clamp_source_en),
        .clamp_sink_en   (clamp_sink_en)
    );

    assign dout_high = {phase_clk, word};
    assign dout_low  = {ready, cal, above_target};

    initial begin
        $dumpfile("controller.vcd");
        $dumpvars(0, controller);
    end

endmodule
