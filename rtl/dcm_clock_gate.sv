// -----------------------------------------------------------------------------
// dcm_clock_gate.sv  --  latch-based clock gate
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// DRIVE picks the kit cell's strength. The gates behind the inverted clock get
// no tree from the stock flow, so each drives its own registers directly.
module dcm_clock_gate #(
    parameter int DRIVE = 1   // 1, 2 or 4
) (
    input  logic clock,
    input  logic enable,
    output logic gated_clock
);

`ifdef DCM_SKY130_CELLS
    if (DRIVE == 4) begin : drive_4
        sky130_fd_sc_hd__dlclkp_4 gate (
            .CLK  (clock),
            .GATE (enable),
            .GCLK (gated_clock)
        );
    end else if (DRIVE == 2) begin : drive_2
        sky130_fd_sc_hd__dlclkp_2 gate (
            .CLK  (clock),
            .GATE (enable),
            .GCLK (gated_clock)
        );
    end else begin : drive_1
        sky130_fd_sc_hd__dlclkp_1 gate (
            .CLK  (clock),
            .GATE (enable),
            .GCLK (gated_clock)
        );
    end
`else
    logic enable_latched;

    // transparent while the clock is low
    always_latch
        if (!clock)
            enable_latched = enable;

    assign gated_clock = clock & enable_latched;
`endif

endmodule
