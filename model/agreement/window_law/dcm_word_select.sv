// -----------------------------------------------------------------------------
// dcm_word_select.sv  --  window law of the drawn phase, for agreement runs
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dcm_word_select (
    input  logic       above_target,
    input  logic       above_lower,
    input  logic       above_upper,
    input  logic       enable,
    input  logic       full_allowed,
    input  logic       zero_allowed,
    input  logic       hold_up,
    input  logic       hold_down,
    input  logic [3:0] code,
    input  logic [3:0] code_up,
    input  logic [3:0] code_down,
    output logic [3:0] word
);

    // The decisions arrive 1 ns before the phase latch closes, so each one
    // passes exactly two cells. Logic synthesis would merge them with the
    // flop signals into wide gates, so the cells are placed by hand.
`ifdef DCM_SKY130_CELLS
    logic       full;
    logic       keep;
    logic [3:0] stepped;

    sky130_fd_sc_hd__and2b_1 full_gate (
        .A_N (above_lower),
        .B   (full_allowed),
        .X   (full)
    );

    sky130_fd_sc_hd__nand2_1 keep_gate (
        .A   (above_upper),
        .B   (zero_allowed),
        .Y   (keep)
    );

    logic [3:0] up;
    logic [3:0] down;

    for (genvar j = 0; j < 4; j++) begin : bit_select
        sky130_fd_sc_hd__mux2_1 up_mux (
            .A0  (code_up[j]),
            .A1  (code[j]),
            .S   (hold_up),
            .X   (up[j])
        );

        sky130_fd_sc_hd__mux2_1 down_mux (
            .A0  (code_down[j]),
            .A1  (code[j]),
            .S   (hold_down),
            .X   (down[j])
        );

        sky130_fd_sc_hd__mux2_1 step_mux (
            .A0  (up[j]),
            .A1  (down[j]),
            .S   (above_target),
            .X   (stepped[j])
        );

        sky130_fd_sc_hd__a31o_1 word_gate (
            .A1  (keep),
            .A2  (stepped[j]),
            .A3  (enable),
            .B1  (full),
            .X   (word[j])
        );
    end
`else
    assign word = {4{~above_lower & full_allowed}}
                | ({4{~(above_upper & zero_allowed) & enable}}
                   & (above_target ? (hold_down ? code : code_down) : (hold_up ? code : code_up)));
`endif

endmodule
