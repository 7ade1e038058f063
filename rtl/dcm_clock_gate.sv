// -----------------------------------------------------------------------------
// dcm_clock_gate.sv  --  latch-based clock gate
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dcm_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated_clock
);

`ifdef DCM_SKY130_CELLS
    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK  (clock),
        .GATE (enable),
        .GCLK (gated_clock)
    );
`else
    logic enable_latched;

    // transparent while the clock is low
    always_latch
        if (!clock)
            enable_latched = enable;

    assign gated_clock = clock & enable_latched;
`endif

endmodule
