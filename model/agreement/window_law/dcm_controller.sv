// -----------------------------------------------------------------------------
// dcm_controller.sv  --  window law of the drawn phase, for agreement runs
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
    localparam int          HOLD_CYCLES  = 8;
    localparam logic [4:0]  TRIM_MIDDLE  = 5'd16;
    localparam logic [3:0]  CAL_STEPS    = 4'd11;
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

    // EN low clears ready, cal and so both clamp enables at once, with no
    // clock, because their power-up state is random. The release comes on a
    // falling edge, half a cycle clear of the rising edges that it frees.
    logic run_meta;
    logic run;

    always_ff @(posedge clk or negedge en)
        if (!en)
            run_meta <= 1'b0;
        else
            run_meta <= 1'b1;

    always_ff @(negedge clk or negedge en)
        if (!en)
            run <= 1'b0;
        else
            run <= run_meta;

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

    // -------------------------------------------------------------------------
    // Trim search
    // -------------------------------------------------------------------------
    logic       cal_clock;
    logic       search_clock;
    logic [3:0] cal_step;
    logic [4:0] trial_mask;
    logic [4:0] next_mask;

    dcm_clock_gate cal_gate (
        .clock       (clk),
        .enable      (reset | ~ready),
        .gated_clock (cal_clock)
    );

    dcm_clock_gate search_gate (
        .clock       (~clk),
        .enable      (reset | cal),
        .gated_clock (search_clock)
    );

    assign trial_mask = 5'b10000 >> (cal_step[3:1] - 3'd1);
    assign next_mask  = trial_mask >> 1;

    // The search runs on falling edges and reads a decision one cycle after
    // it was taken, a whole cycle after the trims last moved. Each trial bit
    // is read at an even step from 2 to 10, so the first read comes 7.5 ns
    // after the inputs were shorted. A decision taken as the trims move is
    // never read.
    always_ff @(posedge search_clock)
        if (reset) begin
            cal_step    <= '0;
            trim_target <= TRIM_MIDDLE;
            trim_lower  <= TRIM_MIDDLE;
            trim_upper  <= TRIM_MIDDLE;
        end else if (cal_step != CAL_STEPS) begin
            cal_step <= cal_step + 4'd1;
            if (cal_step != '0 && !cal_step[0]) begin
                trim_target <= (trim_target & ~trial_mask) | (above_target ? 5'd0 : trial_mask) | next_mask;
                trim_lower  <= (trim_lower  & ~trial_mask) | (above_lower  ? 5'd0 : trial_mask) | next_mask;
                trim_upper  <= (trim_upper  & ~trial_mask) | (above_upper  ? 5'd0 : trial_mask) | next_mask;
            end
        end

    // An EN dip that clears cal mid-search resumes the search where it stood.
    always_ff @(posedge cal_clock or negedge run)
        if (!run) begin
            cal   <= 1'b0;
            ready <= 1'b0;
        end else if (reset) begin
            cal   <= 1'b0;
            ready <= 1'b0;
        end else if (cal) begin
            if (cal_step == CAL_STEPS)
                cal <= 1'b0;
        end else if (cal_step == CAL_STEPS) begin
            ready <= 1'b1;
        end else begin
            cal <= 1'b1;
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
    logic [2:0] hold_high_count;
    logic       hold_high;

    assign clk_inverted = ~clk;

    // clocked only while a decision or a blanking count moves
    assign modulation_enable = reset
                             | (modulating != (ready & en_sync))
                             | (ready & (last_below != ~above_lower))
                             | (ready & (last_above != above_upper))
                             | (blank_low_count != '0)
                             | (blank_high_count != '0)
                             | hold_high;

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

    // Blanking of the opposite override and clamp. Both blank flags are
    // flops of their own, because they select the word half a cycle later.
    // After full scale the codes may not step down for twice as long, so that
    // each phase's next two turns see it. With one, a heavy load could settle
    // into a limit cycle in which every full override was followed by steps
    // down and the codes never took over from the overrides. The hold is one
    // sided because, when both overrides fire in turn, holds on both sides
    // would stop the codes altogether.
    logic [1:0] blank_low_count_next;
    logic [1:0] blank_high_count_next;
    logic [2:0] hold_high_count_next;

    always_comb begin
        blank_high_count_next = blank_high_count;
        blank_low_count_next  = blank_low_count;
        hold_high_count_next  = hold_high_count;

        if (last_below && above_lower) begin
            blank_high_count_next = 2'(BLANK_CYCLES - 1);
            hold_high_count_next  = 3'(HOLD_CYCLES - 1);
        end else begin
            if (blank_high_count != '0)
                blank_high_count_next = blank_high_count - 2'd1;
            if (hold_high_count != '0)
                hold_high_count_next = hold_high_count - 3'd1;
        end

        if (last_above && !above_upper)
            blank_low_count_next = 2'(BLANK_CYCLES - 1);
        else if (blank_low_count != '0)
            blank_low_count_next = blank_low_count - 2'd1;
    end

    // Reset comes only while EN is low, which has cleared ready already, so
    // ready alone clears the blanking and the path stays short. The clear
    // takes a buffered copy, so that ready's own load stays small for the
    // clock enable above.
    logic blanking_ready;

    dcm_fanout_buffer blanking_ready_buffer (.in (ready), .out (blanking_ready));

    always_ff @(posedge modulation_clock)
        if (!blanking_ready) begin
            last_below       <= 1'b0;
            last_above       <= 1'b0;
            blank_low_count  <= '0;
            blank_high_count <= '0;
            blank_low        <= 1'b0;
            blank_high       <= 1'b0;
            hold_high_count  <= '0;
            hold_high        <= 1'b0;
        end else begin
            last_below       <= ~above_lower;
            last_above       <= above_upper;
            blank_low_count  <= blank_low_count_next;
            blank_high_count <= blank_high_count_next;
            blank_high       <= ~above_lower | (blank_high_count_next != '0);
            blank_low        <= above_upper  | (blank_low_count_next  != '0);
            hold_high_count  <= hold_high_count_next;
            hold_high        <= ~above_lower | (hold_high_count_next != '0);
        end

    // -------------------------------------------------------------------------
    // Per-phase codes and words
    // -------------------------------------------------------------------------
    logic        full_allowed;
    logic        zero_allowed;

    assign full_allowed = modulating & ~blank_low;
    assign zero_allowed = ~blank_high;

    // each holds sixteen word bits
    logic hold_up;
    logic hold_down;

    dcm_fanout_buffer hold_up_buffer   (.in (blank_low),  .out (hold_up));
    dcm_fanout_buffer hold_down_buffer (.in (blank_high), .out (hold_down));

    // The code registers' holds have a cycle to spare, and are buffered for
    // their sixteen loads.
    logic code_hold_low;
    logic code_hold_high;

    dcm_fanout_buffer code_hold_low_buffer  (.in (blank_low), .out (code_hold_low));
    dcm_fanout_buffer code_hold_high_buffer (.in (hold_high), .out (code_hold_high));

    // The rail test of the code clocks reads the decision through one buffer,
    // so the comparator's pin load grows by one input and not by four gates.
    logic held_decision;

    dcm_fanout_buffer held_decision_buffer (.in (above_target), .out (held_decision));


    for (genvar p = 0; p < 4; p++) begin : phase
        logic       code_clock;
        logic [3:0] code;
        logic [3:0] code_up;
        logic [3:0] code_down;
        logic [3:0] code_if_below;
        logic [3:0] code_if_above;
        logic [3:0] code_next;
        logic       code_held;

        // A code at a rail that the decision pushes further keeps its clock
        // off, which is every cycle with no load.
        assign code_held = (code == '0 & held_decision) | (code == CODE_FULL & ~held_decision);

        // Closes at the falling edge after this phase rises. The decision
        // there is still the one that the phase latched, because the
        // comparators change it only after that edge.
        dcm_clock_gate code_gate (
            .clock       (clk_inverted),
            .enable      (reset | (modulating & phase_rose[p] & ~code_held)),
            .gated_clock (code_clock)
        );

        // While an override's charge is still landing, the code must not
        // unlearn it: after full scale it may not step down, after zero it may
        // not step up.
        assign code_up       = (code == CODE_FULL) ? code : code + 4'd1;
        assign code_down     = (code == '0)        ? code : code - 4'd1;
        assign code_if_below = code_hold_low  ? code : code_up;
        assign code_if_above = code_hold_high ? code : code_down;

        // Both outcomes are ready long before the decision, which only
        // selects between them.
        dcm_late_select code_select (
            .select   (above_target),
            .if_clear (code_if_below),
            .if_set   (code_if_above),
            .selected (code_next)
        );

        always_ff @(posedge code_clock)
            if (reset)
                code <= '0;
            else
                code <= code_next;

        // The word is 0 while not modulating.
        dcm_word_select word_select (
            .above_target,
            .above_lower,
            .above_upper,
            .enable       (modulating),
            .full_allowed,
            .zero_allowed,
            .hold_up,
            .hold_down,
            .code,
            .code_up,
            .code_down,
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
