// -----------------------------------------------------------------------------
// dcm_comparator_model.sv  --  sampled comparator with trim and calibration
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dcm_comparator_model #(
    parameter logic RESET_DECISION = 1'b0
) (
    input  logic       clk,
    input  logic       cal,
    input  logic [4:0] trim,
    input  real        vout,                // V
    input  real        reference,           // V
    input  real        offset,              // V, input-referred
    input  real        trim_step,           // V
    input  real        sample,              // ns after the falling clock edge
    input  real        decide,              // ns after the sample
    output logic       decision
);

    real signal;

    initial decision = RESET_DECISION;

    // During calibration the input is shorted to its reference. A trim code
    // of 15.5 would null the comparator.
    always @(negedge clk) begin
        #(sample);
        signal = cal ? reference : vout;
        decision <= #(decide) (signal + offset + (real'(trim) - 15.5) * trim_step) > reference;
    end

endmodule
