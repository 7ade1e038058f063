// -----------------------------------------------------------------------------
// dcm_late_select.sv  --  window law of the drawn phase, for agreement runs
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dcm_late_select #(
    parameter int WIDTH = 4
) (
    input  logic             select,
    input  logic [WIDTH-1:0] if_clear,
    input  logic [WIDTH-1:0] if_set,
    output logic [WIDTH-1:0] selected
);

    // The select arrives late, so it passes one cell. Logic synthesis would
    // fold it into the logic that prepares the two values, so the cells are
    // placed by hand.
`ifdef DCM_SKY130_CELLS
    for (genvar i = 0; i < WIDTH; i++) begin : bit_select
        sky130_fd_sc_hd__mux2_1 select_mux (
            .A0 (if_clear[i]),
            .A1 (if_set[i]),
            .S  (select),
            .X  (selected[i])
        );
    end
`else
    assign selected = select ? if_set : if_clear;
`endif

endmodule

// -----------------------------------------------------------------------------
// Strong buffer for a wide fanout
// -----------------------------------------------------------------------------
module dcm_fanout_buffer (
    input  logic in,
    output logic out
);

`ifdef DCM_SKY130_CELLS
    sky130_fd_sc_hd__buf_4 buffer (
        .A (in),
        .X (out)
    );
`else
    assign out = in;
`endif

endmodule

