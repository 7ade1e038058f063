// -----------------------------------------------------------------------------
// dcm_late_select.sv  --  hand-placed cells of the late decision paths
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The four outcomes of one falling edge: below, above, full and zero.
module dcm_late_select #(
    parameter int WIDTH = 4
) (
    input  logic             above,
    input  logic             forced,
    input  logic [WIDTH-1:0] if_below,
    input  logic [WIDTH-1:0] if_above,
    input  logic [WIDTH-1:0] if_full,
    input  logic [WIDTH-1:0] if_zero,
    output logic [WIDTH-1:0] selected
);

`ifdef DCM_SKY130_CELLS
    for (genvar i = 0; i < WIDTH; i++) begin : bit_select
        sky130_fd_sc_hd__mux4_2 select_mux (
            .A0 (if_below[i]),
            .A1 (if_above[i]),
            .A2 (if_full[i]),
            .A3 (if_zero[i]),
            .S0 (above),
            .S1 (forced),
            .X  (selected[i])
        );
    end
`else
    assign selected = forced ? (above ? if_zero : if_full) : (above ? if_above : if_below);
`endif

endmodule

// An override of either side is taken: one cell from the decisions, so the
// late selects that it drives keep their slack, then a buffer for their load.
module dcm_override_taken (
    input  logic above_lower,
    input  logic above_upper,
    input  logic full_allowed,
    input  logic zero_allowed,
    output logic taken
);

`ifdef DCM_SKY130_CELLS
    logic full_blocked;
    logic either;

    sky130_fd_sc_hd__inv_1 blocked_inverter (
        .A (full_allowed),
        .Y (full_blocked)
    );

    sky130_fd_sc_hd__a2bb2o_1 either_gate (
        .A1_N (above_lower),
        .A2_N (full_blocked),
        .B1   (above_upper),
        .B2   (zero_allowed),
        .X    (either)
    );

    sky130_fd_sc_hd__buf_4 buffer (
        .A (either),
        .X (taken)
    );
`else
    assign taken = (~above_lower & full_allowed) | (above_upper & zero_allowed);
`endif

endmodule

// An OR placed by hand, so that an input that arrives late passes one cell.
module dcm_late_or (
    input  logic early,
    input  logic late,
    output logic out
);

`ifdef DCM_SKY130_CELLS
    sky130_fd_sc_hd__or2_1 gate (
        .A (late),
        .B (early),
        .X (out)
    );
`else
    assign out = early | late;
`endif

endmodule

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

