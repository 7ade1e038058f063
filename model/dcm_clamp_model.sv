// -----------------------------------------------------------------------------
// dcm_clamp_model.sv  --  push-pull shunt clamp as two switched currents
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dcm_clamp_model (
    input  logic source_en,
    input  logic sink_en,
    input  logic above_lower,
    input  logic above_upper,
    input  real  source_current,            // mA into VOUT
    input  real  sink_current,              // mA out of VOUT
    input  real  delay,                     // ns from a condition change
    output real  current                    // mA into VOUT
);

    logic source_on = 1'b0;
    logic sink_on   = 1'b0;

    // Transport delay, so a pulse shorter than the delay still fires.
    always @(source_en or above_lower)
        source_on <= #(delay) (source_en === 1'b1) && (above_lower === 1'b0);

    always @(sink_en or above_upper)
        sink_on <= #(delay) (sink_en === 1'b1) && (above_upper === 1'b1);

    always @(source_on or sink_on or source_current or sink_current)
        current = (source_on ? source_current : 0.0) - (sink_on ? sink_current : 0.0);

endmodule
