// -----------------------------------------------------------------------------
// controller_checks.sv  --  self-checks of the controller around the model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// A second top beside model_bench, so the bench itself stays unchanged. The
// loop law is modelled here from the decisions alone, and each rule counts
// its own failures. The total is printed at the end.
module controller_checks;

    localparam real PERIOD        = 5.0;     // ns, master clock
    localparam int  KP            = 1;
    localparam int  FORCE_HOLD    = 3;
    localparam int  OVERRIDE_STEP = 2;
    localparam int  BLANK_CYCLES  = 4;
    localparam int  TOTAL_FULL    = 60;
    localparam int  HISTORY       = 8;

    int code_failures        = 0;
    int total_failures       = 0;
    int word_failures        = 0;
    int clamp_failures       = 0;
    int phase_order_failures = 0;
    int full_count           = 0;
    int zero_count           = 0;
    int held_off_count       = 0;

    wire        clk          = model_bench.clk;
    wire        en           = model_bench.controller.en;
    wire [3:0]  phase_clk    = model_bench.controller.phase_clk;
    wire [15:0] word         = model_bench.controller.word;
    wire        above_target = model_bench.controller.above_target;
    wire        above_lower  = model_bench.controller.above_lower;
    wire        above_upper  = model_bench.controller.above_upper;
    wire        cal          = model_bench.controller.cal;
    wire        ready        = model_bench.controller.ready;
    wire        modulating   = model_bench.controller.modulating;
    wire [5:0]  total        = model_bench.controller.total;
    wire        source_en    = model_bench.controller.clamp_source_en;
    wire        sink_en      = model_bench.controller.clamp_sink_en;
    wire [15:0] codes        = model_bench.controller_codes;

    function automatic int code_of(input logic [15:0] packed_codes, input int p);
        return int'(packed_codes[4*p +: 4]);
    endfunction

    function automatic int floor_quarter(input int value);
        return (value + 256) / 4 - 64;
    endfunction

    function automatic int limited(input int value, input int low, input int high);
        return (value < low) ? low : (value > high) ? high : value;
    endfunction

    task automatic report(inout int count, input string message);
        count++;
        if (count <= 5)
            $display("check: %s at %.2f ns", message, $realtime);
    endtask

    // -------------------------------------------------------------------------
    // Reference of the law, one entry a rising edge
    // -------------------------------------------------------------------------
    // Index 0 is the newest edge. Decisions are those live at the edge, which
    // the controller also reads at the falling edge after it.
    bit [HISTORY-1:0] below_target;
    bit [HISTORY-1:0] below_lower;
    bit [HISTORY-1:0] upper_crossed;
    bit [HISTORY-1:0] loop_running;
    bit [HISTORY-1:0] full_taken;
    bit [HISTORY-1:0] zero_taken;
    bit full_seen    = 1'b0;
    bit zero_seen    = 1'b0;
    int stepped      [HISTORY];    // N before its limits, after the falling edge
    bit modulated    = 1'b0;       // modulating at this rising edge

    function automatic bit any(input bit [HISTORY-1:0] history, input int first, input int last);
        for (int i = first; i <= last; i++)
            if (history[i])
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic bit any_running(input bit [HISTORY-1:0] history, input int first, input int last);
        return any(history & loop_running, first, last);
    endfunction

    always @(posedge clk) begin
        #0.001;
        below_target  = below_target << 1;
        below_lower   = below_lower << 1;
        upper_crossed = upper_crossed << 1;
        loop_running  = loop_running << 1;
        full_taken    = full_taken << 1;
        zero_taken    = zero_taken << 1;
        for (int i = HISTORY - 1; i > 0; i--)
            stepped[i] = stepped[i-1];
        modulated       = modulating;
        below_target[0] = !above_target;
        below_lower[0]  = !above_lower;
        upper_crossed[0] = above_upper;
        loop_running[0] = 1'b0;
        stepped[0]      = 0;

        // one forced packet a hold, and never against a fresh opposite crossing
        full_taken[0] = modulated && below_lower[0]
                      && !any(full_taken, 1, FORCE_HOLD) && !any_running(upper_crossed, 1, BLANK_CYCLES);
        zero_taken[0] = modulated && upper_crossed[0] && !full_taken[0]
                      && !any(zero_taken, 1, FORCE_HOLD) && !any_running(below_lower, 1, BLANK_CYCLES);
        full_count     += full_taken[0];
        zero_count     += zero_taken[0];
        held_off_count += modulated && ((below_lower[0] && !full_taken[0]) || (upper_crossed[0] && !zero_taken[0]));
    end

    // -------------------------------------------------------------------------
    // Total code and phase codes, falling edge
    // -------------------------------------------------------------------------
    // N moves one unit on the target decision, and one more OVERRIDE_STEP at
    // an override, stopping at 0 and 60. The codes share it.
    int total_before;
    int step;
    int expected_total;
    int sum;

    always @(negedge clk) begin
        total_before    = int'(total);
        loop_running[0] = ready;
        step            = (below_target[0] ? 1 : -1) * (1 + ((full_taken[0] || zero_taken[0]) ? OVERRIDE_STEP : 0));
        stepped[0]      = modulated ? total_before + step : step;
        #0.5;
        expected_total = modulated ? limited(total_before + step, 0, TOTAL_FULL) : 0;
        if (!ready)
            expected_total = 0;
        if (int'(total) != expected_total)
            report(total_failures, $sformatf("total %0d -> %0d, expected %0d", total_before, total, expected_total));

        sum = 0;
        for (int p = 0; p < 4; p++)
            sum += code_of(codes, p);
        for (int p = 0; p < 4; p++)
            if (code_of(codes, p) != floor_quarter(sum + p))
                report(code_failures, $sformatf("phase %0d code %0d of total %0d", p, code_of(codes, p), sum));

        // clamps: armed once a forced packet of the crossing has been seen
        full_seen = below_lower[0] && (full_seen || full_taken[0]) && ready;
        zero_seen = upper_crossed[0] && (zero_seen || zero_taken[0]) && ready;
        if (source_en !== (en && ready && full_seen && !any(full_taken, 0, FORCE_HOLD - 1)
                           && !any_running(upper_crossed, 0, BLANK_CYCLES - 1)))
            report(clamp_failures, $sformatf("clamp source %0b", source_en));
        if (sink_en !== (en && ready && zero_seen && !any(zero_taken, 0, FORCE_HOLD - 1)
                         && !any_running(below_lower, 0, BLANK_CYCLES - 1)))
            report(clamp_failures, $sformatf("clamp sink %0b", sink_en));
    end

    // -------------------------------------------------------------------------
    // Words
    // -------------------------------------------------------------------------
    // The turning phase takes full scale or zero when forced, and otherwise
    // its code one unit past N's step, plus or minus KP. KP is held back
    // while a forced packet lands. The word uses N's step before its limits.
    int applied;
    int expected;
    int direction;
    int proportional;

    always @(posedge clk) begin
        #1.0;
        for (int p = 0; p < 4; p++)
            if (phase_clk[p] && !phase_clk[(p + 1) % 4]) begin
                applied = int'(word[4*p +: 4]);
                if (!modulated)
                    expected = 0;
                else if (full_taken[0])
                    expected = 15;
                else if (zero_taken[0])
                    expected = 0;
                else begin
                    direction    = below_target[0] ? 1 : -1;
                    proportional = any(full_taken, 1, FORCE_HOLD) || any(zero_taken, 1, FORCE_HOLD) ? 0 : KP;
                    expected     = limited(floor_quarter(stepped[1] + direction + p) + direction * proportional, 0, 15);
                end
                if (applied != expected)
                    report(word_failures, $sformatf("phase %0d word %0d, expected %0d", p, applied, expected));
            end
    end

    // -------------------------------------------------------------------------
    // Clamp during calibration
    // -------------------------------------------------------------------------
    always @(negedge clk or posedge clk) begin
        #0.2;
        if ((source_en || sink_en) && (cal || !ready))
            report(clamp_failures, $sformatf("clamp source %0b sink %0b with cal %0b ready %0b",
                                             source_en, sink_en, cal, ready));
    end

    // -------------------------------------------------------------------------
    // Phase clock order
    // -------------------------------------------------------------------------
    // Each phase is high for two master periods in four, and rises one master
    // period after the phase before it.
    real rose [4];
    int  rises = 0;

    initial
        for (int p = 0; p < 4; p++)
            rose[p] = -1.0;

    for (genvar p = 0; p < 4; p++) begin : order
        always @(posedge phase_clk[p]) begin
            if (rises > 0 && ($realtime - rose[(p + 3) % 4] - PERIOD > 0.01 || $realtime - rose[(p + 3) % 4] - PERIOD < -0.01))
                phase_order_failures++;
            if (rose[p] >= 0.0 && ($realtime - rose[p] - 4.0 * PERIOD > 0.01 || $realtime - rose[p] - 4.0 * PERIOD < -0.01))
                phase_order_failures++;
            rose[p] = $realtime;
            rises++;
        end

        always @(negedge phase_clk[p])
            if (rose[p] >= 0.0 && ($realtime - rose[p] - 2.0 * PERIOD > 0.01 || $realtime - rose[p] - 2.0 * PERIOD < -0.01))
                phase_order_failures++;
    end

    // -------------------------------------------------------------------------
    // Report
    // -------------------------------------------------------------------------
    // READY must have risen by the end of every run, and random decisions
    // must have reached every case.
    int ready_failures;
    int coverage_failures;

    final begin
        ready_failures    = (ready === 1'b1) ? 0 : 1;
        coverage_failures = (model_bench.random_mode && (full_count < 20 || zero_count < 20 || held_off_count < 20))
                          ? 1 : 0;
        $display("check_cases = %0d full, %0d zero, %0d held off", full_count, zero_count, held_off_count);
        $display("check_failures = %0d code = %0d total = %0d word = %0d clamp = %0d phase_order = %0d ready = %0d coverage = %0d",
                 code_failures + total_failures + word_failures + clamp_failures + phase_order_failures
                 + ready_failures + coverage_failures,
                 code_failures, total_failures, word_failures, clamp_failures, phase_order_failures,
                 ready_failures, coverage_failures);
    end

endmodule
