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
    localparam logic [3:0]  CAL_STEPS    = 4'd11;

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
    always_ff @(posedge clk)
        if (reset)
            phase_clk <= '0;
        else
            phase_clk <= {phase_clk[2:0], phase_clk[3] | (phase_clk[3:1] == '0)};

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

    dcm_clock_gate #(.DRIVE(4)) search_gate (  // 19 trim and search registers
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
    // Loop law
    // -------------------------------------------------------------------------
    // One total code N is shared over the phases, so their codes stay within
    // one step. Inside the window N moves one unit a cycle on the target
    // decision, and the turning phase's word adds KP units that N does not keep.
    // A threshold decision forces one phase to full scale (or zero) a crossing.
    localparam int          KP            = 1;
    localparam int          FORCE_HOLD    = 3;
    localparam int          OVERRIDE_STEP = 2;
    localparam int          TOTAL_FULL    = 60;

    // -------------------------------------------------------------------------
    // Loop state, falling edge
    // -------------------------------------------------------------------------
    // Everything that word depends on changes at a falling edge or with the
    // decisions 1.5 ns after it, never at the rising edge where a phase latch
    // closes. At a falling edge the decisions are still those that the phase
    // which has just risen latched.
    logic       clk_inverted;
    logic       modulation_clock;
    logic       modulation_enable;
    logic       modulating;
    logic [5:0] total;
    logic [5:0] total_next;
    logic       at_rest;
    logic       full_taken;
    logic       zero_taken;

    logic       last_below;
    logic       last_above;
    logic [1:0] blank_low_count;
    logic [1:0] blank_high_count;
    logic [1:0] full_hold_count;
    logic [1:0] zero_hold_count;
    logic       full_allowed;
    logic       zero_allowed;
    logic       full_seen;
    logic       zero_seen;
    logic       source_armed;
    logic       sink_armed;
    logic       step_hold;

    assign clk_inverted = ~clk;

    // Both allowed flags are clear while not modulating.
    assign full_taken = ~above_lower & full_allowed;
    assign zero_taken = above_upper & zero_allowed & ~full_taken;

    assign at_rest = ~last_below & ~last_above & (blank_low_count == '0) & (blank_high_count == '0)
                   & (full_hold_count == '0) & (zero_hold_count == '0)
                   & ~full_seen & ~zero_seen;

    // Two gated clocks: one while N can move, which is every cycle under
    // load, and one while a threshold decision or an override's state moves,
    // which is seldom. READY changes at a rising edge, half a cycle before
    // either gate closes, so it passes one cell. READY is only ever high with
    // EN synchronised high, because EN low clears it at once.
    logic step_clock;
    logic step_enable;
    logic step_moves;
    logic override_moves;

    assign step_moves     = modulating & (above_target ? total != '0 : total != 6'(TOTAL_FULL));
    assign override_moves = modulating & (~above_lower | above_upper | ~at_rest);

    dcm_late_or step_or (
        .early (step_moves | override_moves),
        .late  (reset | (modulating != ready)),
        .out   (step_enable)
    );

    dcm_late_or modulation_or (
        .early (override_moves),
        .late  (reset | (modulating != ready)),
        .out   (modulation_enable)
    );

    dcm_clock_gate #(.DRIVE(4)) step_gate (  // 11 registers: N and its flags
        .clock       (clk_inverted),
        .enable      (step_enable),
        .gated_clock (step_clock)
    );

    dcm_clock_gate #(.DRIVE(4)) modulation_gate (  // 17 override and hold registers
        .clock       (clk_inverted),
        .enable      (modulation_enable),
        .gated_clock (modulation_clock)
    );

    always_ff @(posedge step_clock)
        if (reset)
            modulating <= 1'b0;
        else
            modulating <= ready & en_sync;

    // Total code: one unit on the target decision, and an override moves it
    // a further OVERRIDE_STEP units the same way, towards the load, so that
    // overrides cannot go on carrying part of it. A step that would pass a
    // limit stops at it. The four outcomes come from registers, and the
    // decisions, which arrive late in the cycle, only select between them.
    // The limit flags of N are registered with it for the same reason.
    localparam int FULL_STEP = 1 + OVERRIDE_STEP;

    logic       at_top;
    logic       at_bottom;
    logic       near_top;
    logic       near_bottom;
    logic [3:0] limits_next;
    logic       stop_below;
    logic       stop_above;
    logic       stop_full;
    logic       stop_zero;
    logic       forced;

    assign stop_below = at_top      | ~modulating;
    assign stop_above = at_bottom   | ~modulating;
    assign stop_full  = near_top    | ~modulating;
    assign stop_zero  = near_bottom | ~modulating;

    // drives the late selects
    dcm_override_taken forced_gate (
        .above_lower,
        .above_upper,
        .full_allowed,
        .zero_allowed,
        .taken        (forced)
    );

    dcm_late_select #(.WIDTH (6)) total_select (
        .above    (above_target),
        .forced,
        .if_below (stop_below ? total                                  : total + 6'd1),
        .if_above (stop_above ? total                                  : total - 6'd1),
        .if_full  (stop_full  ? (modulating ? 6'(TOTAL_FULL) : total)  : total + 6'(FULL_STEP)),
        .if_zero  (stop_zero  ? '0                                     : total - 6'(FULL_STEP)),
        .selected (total_next)
    );

    // {at_top, at_bottom, near_top, near_bottom} of each outcome
    function automatic logic [3:0] limits_of(input logic [5:0] value, input int delta);
        int moved;
        moved = int'(value) + delta;
        return {moved == TOTAL_FULL, moved == 0, moved > TOTAL_FULL - FULL_STEP, moved < FULL_STEP};
    endfunction

    logic [3:0] limits;

    assign limits = {at_top, at_bottom, near_top, near_bottom};

    dcm_late_select #(.WIDTH (4)) limits_select (
        .above    (above_target),
        .forced,
        .if_below (stop_below ? limits                                  : limits_of(total, 1)),
        .if_above (stop_above ? limits                                  : limits_of(total, -1)),
        .if_full  (stop_full  ? (modulating ? 4'b1010 : limits)         : limits_of(total, FULL_STEP)),
        .if_zero  (stop_zero  ? 4'b0101                                 : limits_of(total, -FULL_STEP)),
        .selected (limits_next)
    );

    // A forced packet holds its own side off until it has been sampled. The
    // opposite side is blanked while the crossing lasts and a while after, so
    // the charge already committed can land. The clamp of a side is armed
    // only once one forced packet of the crossing has been seen and the output
    // is still outside, so the crossing's first charge is the forced phase's.
    logic [1:0] blank_low_count_next;
    logic [1:0] blank_high_count_next;
    logic [1:0] full_hold_count_next;
    logic [1:0] zero_hold_count_next;
    logic       full_seen_next;
    logic       zero_seen_next;

    always_comb begin
        blank_high_count_next = (blank_high_count != '0) ? blank_high_count - 2'd1 : '0;
        blank_low_count_next  = (blank_low_count  != '0) ? blank_low_count  - 2'd1 : '0;
        if (last_below && above_lower)
            blank_high_count_next = 2'(BLANK_CYCLES - 1);
        if (last_above && !above_upper)
            blank_low_count_next = 2'(BLANK_CYCLES - 1);

        full_hold_count_next = full_taken ? 2'(FORCE_HOLD)
                             : (full_hold_count != '0) ? full_hold_count - 2'd1 : '0;
        zero_hold_count_next = zero_taken ? 2'(FORCE_HOLD)
                             : (zero_hold_count != '0) ? zero_hold_count - 2'd1 : '0;

        full_seen_next = ~above_lower & (full_seen | full_taken);
        zero_seen_next = above_upper  & (zero_seen | zero_taken);
    end

    // Reset comes only while EN is low, which has cleared ready already, so
    // ready alone clears the loop state and the path stays short. The clear
    // takes a buffered copy, so that ready's own load stays small for the
    // clock enable above.
    logic loop_ready;

    dcm_fanout_buffer loop_ready_buffer (.in (ready), .out (loop_ready));

    // The clears are asynchronous, so no gate lies between a late select and
    // its flops. A second copy of N feeds the phases' word arithmetic, which
    // halves each copy's load.
    (* keep *) logic [5:0] total_copy;

    always_ff @(posedge step_clock or negedge loop_ready)
        if (!loop_ready) begin
            total                                       <= '0;
            total_copy                                  <= '0;
            {at_top, at_bottom, near_top, near_bottom}  <= 4'b0101;
        end else begin
            total                                       <= total_next;
            total_copy                                  <= total_next;
            {at_top, at_bottom, near_top, near_bottom}  <= limits_next;
        end

    always_ff @(posedge modulation_clock or negedge loop_ready)
        if (!loop_ready) begin
            last_below       <= 1'b0;
            last_above       <= 1'b0;
            blank_low_count  <= '0;
            blank_high_count <= '0;
            full_hold_count  <= '0;
            zero_hold_count  <= '0;
            full_allowed     <= 1'b0;
            zero_allowed     <= 1'b0;
            full_seen        <= 1'b0;
            zero_seen        <= 1'b0;
            step_hold        <= 1'b0;
            source_armed     <= 1'b0;
            sink_armed       <= 1'b0;
        end else begin
            last_below       <= ~above_lower;
            last_above       <= above_upper;
            blank_low_count  <= blank_low_count_next;
            blank_high_count <= blank_high_count_next;
            full_hold_count  <= full_hold_count_next;
            zero_hold_count  <= zero_hold_count_next;
            full_allowed     <= (ready & en_sync) & ~(above_upper | (blank_low_count_next != '0))
                              & (full_hold_count_next == '0);
            zero_allowed     <= (ready & en_sync) & ~(~above_lower | (blank_high_count_next != '0))
                              & (zero_hold_count_next == '0);
            full_seen        <= full_seen_next;
            zero_seen        <= zero_seen_next;
            step_hold        <= (full_hold_count_next > 2'd1) | (zero_hold_count_next > 2'd1);
            source_armed     <= full_seen_next & (full_hold_count_next == '0)
                              & ~(above_upper | (blank_low_count_next != '0));
            sink_armed       <= zero_seen_next & (zero_hold_count_next == '0)
                              & ~(~above_lower | (blank_high_count_next != '0));
        end

    // -------------------------------------------------------------------------
    // Phase codes and words
    // -------------------------------------------------------------------------
    // Phase p's code is the integer part of (N + p) / 4. The word of the
    // turning phase is its code at N stepped by the live decision, plus or
    // minus KP, which is held back while a forced packet lands. Both outcomes
    // are registered at the falling edge before the phase turns, so the live
    // decision only selects between them.
    //
    // A phase's code at N plus an offset, moved by a step and limited to a
    // cell word, is N's quotient by 4 plus a small term that N's remainder,
    // the phase's index and the step decide. The quotient's neighbours are
    // formed and limited once, and each outcome only picks one.
    localparam int SPAN = 2 + KP + OVERRIDE_STEP / 4;

    function automatic int term(input logic [1:0] remainder, input logic [1:0] index, input int offset,
                                input int step);
        return ((int'(remainder) + int'(index) + offset + 4 * SPAN) >> 2) - SPAN + step;
    endfunction

    logic [3:0] next_phase;
    logic       step_held;
    int         step;

    assign next_phase = {phase_clk[2:0], phase_clk[3] | (phase_clk[3:1] == '0)} & ~phase_clk;

    // KP waits for the hold of a forced packet, as the forced cases do. The
    // flag is registered with the holds and drives every phase's arithmetic.
    dcm_fanout_buffer step_hold_buffer (.in (step_hold), .out (step_held));

    assign step = step_held ? 0 : KP;

    // the quotient's neighbours, limited to a cell word
    logic [3:0] quotient;
    logic [1:0] remainder;
    logic [3:0] near [2 * SPAN + 1];

    assign quotient  = total_copy[5:2];
    assign remainder = total_copy[1:0];

    for (genvar k = 0; k <= 2 * SPAN; k++) begin : neighbour
        assign near[k] = (int'(quotient) + k - SPAN < 0)  ? 4'd0
                       : (int'(quotient) + k - SPAN > 15) ? 4'd15
                       : 4'(int'(quotient) + k - SPAN);
    end

    // A phase reloads its outcomes only while they can differ from its last
    // load: within four cycles of a change of N or of an override's state,
    // or when the decisions ask for anything but a step down. At rest with
    // no load the word registers then keep their clocks off.
    logic       quiet_clock;
    logic [2:0] quiet;
    logic       changed;
    logic       words_move;

    assign changed    = step_moves | override_moves;
    assign words_move = (quiet != 3'd4) | ~above_target | ~above_lower | above_upper;

    dcm_clock_gate quiet_gate (
        .clock       (clk_inverted),
        .enable      (changed | (quiet != 3'd4)),
        .gated_clock (quiet_clock)
    );

    always_ff @(posedge quiet_clock or negedge loop_ready)
        if (!loop_ready)
            quiet <= '0;
        else
            quiet <= changed ? 3'd0 : quiet + 3'd1;

    // copies of the decisions for the phases' late selects, so the pins'
    // own load stays small
    logic decision_target;
    logic forced_words;

    dcm_fanout_buffer decision_buffer (.in (above_target), .out (decision_target));
    dcm_fanout_buffer forced_words_buffer (.in (forced), .out (forced_words));

    // each holds sixteen word bits
    logic allow_full;
    logic allow_zero;

    dcm_fanout_buffer allow_full_buffer (.in (full_allowed), .out (allow_full));
    dcm_fanout_buffer allow_zero_buffer (.in (zero_allowed), .out (allow_zero));

    for (genvar p = 0; p < 4; p++) begin : phase
        logic       word_clock;
        logic [3:0] code;
        logic [3:0] code_up;
        logic [3:0] code_down;

        assign code = 4'((7'(total) + 7'(p)) >> 2);

        dcm_clock_gate #(.DRIVE(2)) word_gate (  // 8 word and outcome registers
            .clock       (clk_inverted),
            .enable      (reset | (next_phase[p] & words_move)),
            .gated_clock (word_clock)
        );

        // {up, down} for each outcome: the code one unit above and below N
        // after its step. The step is taken before its limits here, which
        // only moves a word at N = 0 and 60, and at the first edge of
        // modulation. Each phase has its own, so that nothing toggles at rest.
        logic [7:0] words_next;

        dcm_late_select #(.WIDTH (8)) words_select (
            .above    (decision_target),
            .forced   (forced_words),
            .if_below ({near[term(remainder, 2'(p), 2, step) + SPAN],
                        near[term(remainder, 2'(p), 0, -step) + SPAN]}),
            .if_above ({near[term(remainder, 2'(p), 0, step) + SPAN],
                        near[term(remainder, 2'(p), -2, -step) + SPAN]}),
            .if_full  ({near[term(remainder, 2'(p), FULL_STEP + 1, 0) + SPAN],
                        near[term(remainder, 2'(p), FULL_STEP - 1, 0) + SPAN]}),
            .if_zero  ({near[term(remainder, 2'(p), 1 - FULL_STEP, 0) + SPAN],
                        near[term(remainder, 2'(p), -1 - FULL_STEP, 0) + SPAN]}),
            .selected (words_next)
        );

        // no reset: the word is 0 until modulation starts
        always_ff @(posedge word_clock) begin
            code_up   <= words_next[7:4];
            code_down <= words_next[3:0];
        end

        // The word is 0 while not modulating.
        dcm_word_select word_select (
            .above_target,
            .above_lower,
            .above_upper,
            .enable       (modulating),
            .full_allowed (allow_full),
            .zero_allowed (allow_zero),
            .code_up,
            .code_down,
            .word         (word[4*p +: 4])
        );
    end

    // -------------------------------------------------------------------------
    // Clamp enables
    // -------------------------------------------------------------------------
    // The raw pin is used here so the clamp stops as soon as EN falls.
    assign clamp_source_en = en & ready & source_armed;
    assign clamp_sink_en   = en & ready & sink_armed;

endmodule
