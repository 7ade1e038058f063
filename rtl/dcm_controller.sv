// -----------------------------------------------------------------------------
// dcm_controller.sv  --  trim search and dithered capacitance modulation
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module dcm_controller (
    input  logic        clk,
    input  logic        en,
    input  logic        above_target,
    input  logic        above_lower,
    input  logic        above_upper,
    output logic [3:0]  phase_clk,
    output logic [15:0] word,
    output logic [4:0]  trim_target,
    output logic [4:0]  trim_lower,
    output logic [4:0]  trim_upper,
    output logic        cal,
    output logic        ready,
    output logic        clamp_source_en,
    output logic        clamp_sink_en
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------
    localparam int          PARK_CYCLES  = 4;
    localparam int          BLANK_CYCLES = 4;
    localparam logic [4:0]  TRIM_MIDDLE  = 5'd16;
    localparam logic [3:0]  CAL_STEPS    = 4'd10;
    localparam logic [3:0]  CODE_FULL    = 4'd15;

    // -------------------------------------------------------------------------
    // Enable synchroniser and reset
    // -------------------------------------------------------------------------
    logic                   en_meta;
    logic                   en_sync;
    logic [PARK_CYCLES-1:0] disable_history;
    logic                   reset;

    logic                   history_clock;

    always_ff @(posedge clk) begin
        en_meta <= en;
        en_sync <= en_meta;
    end

    // The history only shifts while it holds a one or EN is low.
    dcm_clock_gate history_gate (
        .clock       (clk),
        .enable      (~en_sync | (|disable_history)),
        .gated_clock (history_clock)
    );

    // Reset needs EN low on every stage, so a short EN dip parks the phases
    // without resetting them, and the history converges from X at power-up.
    always_ff @(posedge history_clock)
        disable_history <= {disable_history[PARK_CYCLES-2:0], ~en_sync};

    assign reset = &disable_history;

    // -------------------------------------------------------------------------
    // Phase clocks
    // -------------------------------------------------------------------------
    // The two high phases rotate, so the count is implicit: phase p has just
    // risen when it is high and phase p+1 is still low. Phase 0 rises alone
    // at the first edge after reset.
    logic [3:0] phase_rose;

    always_ff @(posedge clk)
        if (reset)
            phase_clk <= '0;
        else
            phase_clk <= {phase_clk[2:0], phase_clk[3] | (phase_clk[3:1] == '0)};

    assign phase_rose = phase_clk & ~{phase_clk[0], phase_clk[3:1]};

    // decision used by the phase that rises at this edge
    logic target_sample;

    always_ff @(posedge clk)
        if (reset)
            target_sample <= 1'b0;
        else
            target_sample <= above_target;

    // -------------------------------------------------------------------------
    // Trim search
    // -------------------------------------------------------------------------
    logic       cal_clock;
    logic [3:0] cal_step;
    logic [4:0] trial_mask;
    logic [4:0] next_mask;

    dcm_clock_gate cal_gate (
        .clock       (clk),
        .enable      (reset | ~ready),
        .gated_clock (cal_clock)
    );

    assign trial_mask = 5'b10000 >> cal_step[3:1];
    assign next_mask  = trial_mask >> 1;

    // Each trial bit is read on the second falling-edge decision after it is
    // set, so the trim current has a whole cycle to settle.
    always_ff @(posedge cal_clock)
        if (reset) begin
            cal         <= 1'b0;
            ready       <= 1'b0;
            cal_step    <= '0;
            trim_target <= TRIM_MIDDLE;
            trim_lower  <= TRIM_MIDDLE;
            trim_upper  <= TRIM_MIDDLE;
        end else if (cal) begin
            cal_step <= cal_step + 4'd1;
            if (cal_step[0]) begin
                trim_target <= (trim_target & ~trial_mask) | (above_target ? 5'd0 : trial_mask) | next_mask;
                trim_lower  <= (trim_lower  & ~trial_mask) | (above_lower  ? 5'd0 : trial_mask) | next_mask;
                trim_upper  <= (trim_upper  & ~trial_mask) | (above_upper  ? 5'd0 : trial_mask) | next_mask;
                if (cal_step == CAL_STEPS - 4'd1)
                    cal <= 1'b0;
            end
        end else if (cal_step == '0) begin
            cal <= 1'b1;
        end else begin
            ready <= 1'b1;
        end

    // -------------------------------------------------------------------------
    // Modulation state, falling edge
    // -------------------------------------------------------------------------
    // Everything that word depends on changes at a falling edge or with the
    // decisions 1.5 ns after it, never at the rising edge where a phase latch
    // closes.
    logic       clk_inverted;
    logic       modulation_clock;
    logic       modulation_enable;
    logic       modulating;
    logic       last_below;
    logic       last_above;
    logic [1:0] blank_low_count;
    logic [1:0] blank_high_count;
    logic       blank_low;
    logic       blank_high;

    assign clk_inverted = ~clk;

    // clocked only while a decision or a blanking count moves
    assign modulation_enable = reset
                             | (modulating != (ready & en_sync))
                             | (ready & (last_below != ~above_lower))
                             | (ready & (last_above != above_upper))
                             | (blank_low_count != '0)
                             | (blank_high_count != '0);

    dcm_clock_gate modulation_gate (
        .clock       (clk_inverted),
        .enable      (modulation_enable),
        .gated_clock (modulation_clock)
    );

    always_ff @(posedge modulation_clock)
        if (reset)
            modulating <= 1'b0;
        else
            modulating <= ready & en_sync;

    // blanking of the opposite override and clamp
    always_ff @(posedge modulation_clock)
        if (reset || !ready) begin
            last_below       <= 1'b0;
            last_above       <= 1'b0;
            blank_low_count  <= '0;
            blank_high_count <= '0;
        end else begin
            last_below <= ~above_lower;
            last_above <= above_upper;

            if (last_below && above_lower)
                blank_high_count <= 2'(BLANK_CYCLES - 1);
            else if (blank_high_count != '0)
                blank_high_count <= blank_high_count - 2'd1;

            if (last_above && !above_upper)
                blank_low_count <= 2'(BLANK_CYCLES - 1);
            else if (blank_low_count != '0)
                blank_low_count <= blank_low_count - 2'd1;
        end

    assign blank_high = last_below | (blank_high_count != '0);
    assign blank_low  = last_above | (blank_low_count != '0);

    // -------------------------------------------------------------------------
    // Per-phase codes and words
    // -------------------------------------------------------------------------
    logic full_allowed;
    logic zero_allowed;

    assign full_allowed = modulating & ~blank_low;
    assign zero_allowed = ~blank_high;

    for (genvar p = 0; p < 4; p++) begin : phase
        logic       code_clock;
        logic [3:0] code;
        logic [3:0] code_up;
        logic [3:0] code_down;

        // closes at the falling edge after this phase rises
        dcm_clock_gate code_gate (
            .clock       (clk_inverted),
            .enable      (reset | (modulating & phase_rose[p])),
            .gated_clock (code_clock)
        );

        // While an override's charge is still landing, the code must not
        // unlearn it: after full scale it may not step down, after zero it may
        // not step up, for as long as the opposite side is blanked.
        assign code_up   = (code == CODE_FULL || blank_low)  ? code : code + 4'd1;
        assign code_down = (code == '0        || blank_high) ? code : code - 4'd1;

        always_ff @(posedge code_clock)
            if (reset)
                code <= '0;
            else
                code <= target_sample ? code_down : code_up;

        // Codes read as 0 while not modulating, so the word is 0 then.
        dcm_word_select word_select (
            .above_target,
            .above_lower,
            .above_upper,
            .full_allowed,
            .zero_allowed,
            .code_up      (modulating ? code_up   : 4'd0),
            .code_down    (modulating ? code_down : 4'd0),
            .word         (word[4*p +: 4])
        );
    end

    // -------------------------------------------------------------------------
    // Clamp enables
    // -------------------------------------------------------------------------
    // The raw pin is used here so the clamp stops as soon as EN falls.
    assign clamp_source_en = en & ready & ~blank_low;
    assign clamp_sink_en   = en & ready & ~blank_high;

endmodule
