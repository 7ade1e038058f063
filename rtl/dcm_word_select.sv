// -----------------------------------------------------------------------------
// dcm_word_select.sv  --  one phase's word from the live decisions
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dcm_word_select (
    input  logic       above_target,
    input  logic       above_lower,
    input  logic       above_upper,
    input  logic       enable,
    input  logic       full_allowed,
    input  logic       zero_allowed,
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

    for (genvar j = 0; j < 4; j++) begin : bit_select
        sky130_fd_sc_hd__mux2_1 step_mux (
            .A0  (code_up[j]),
            .A1  (code_down[j]),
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
                   & (above_target ? code_down : code_up));
`endif

endmodule
