// -----------------------------------------------------------------------------
// controller_checks.sv  --  self-checks of the controller around the model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// A second top beside model_bench, so the bench itself stays unchanged. Each
// rule counts its own failures, and the total is printed at the end.
module controller_checks;

    localparam real PERIOD = 5.0;           // ns, master clock

    int code_step_failures     = 0;
    int override_failures      = 0;
    int clamp_failures         = 0;
    int phase_order_failures   = 0;

    wire        clk          = model_bench.clk;
    wire [3:0]  phase_clk    = model_bench.controller.phase_clk;
    wire [15:0] word         = model_bench.controller.word;
    wire        above_target = model_bench.controller.above_target;
    wire        above_lower  = model_bench.controller.above_lower;
    wire        above_upper  = model_bench.controller.above_upper;
    wire        cal          = model_bench.controller.cal;
    wire        ready        = model_bench.controller.ready;
    wire        modulating   = model_bench.controller.modulating;
    wire        blank_low    = model_bench.controller.blank_low;
    wire        blank_high   = model_bench.controller.blank_high;
    wire        hold_high    = model_bench.controller.hold_high;
    wire        source_en    = model_bench.controller.clamp_source_en;
    wire        sink_en      = model_bench.controller.clamp_sink_en;
    wire [15:0] codes        = model_bench.controller_codes;

    function automatic int code_of(input logic [15:0] packed_codes, input int p);
        return int'(packed_codes[4*p +: 4]);
    endfunction

    // -------------------------------------------------------------------------
    // Code steps
    // -------------------------------------------------------------------------
    // A code moves only at the falling edge new_code its own phase rose, by one
    // unit, up on "below" and down on "above". It holds only at a rail that
    // the decision pushes further, or under the hold of an override.
    logic [15:0] codes_before;
    logic [3:0]  turning;
    logic        decision;
    logic        step_enabled;
    logic        hold_up_seen;
    logic        hold_down_seen;
    int          old_code;
    int          new_code;
    int          expected;

    always @(negedge clk) begin
        codes_before   = codes;
        turning        = phase_clk & ~{phase_clk[0], phase_clk[3:1]};
        decision       = above_target;
        step_enabled   = modulating;
        hold_up_seen   = blank_low;
        hold_down_seen = hold_high;
        #0.5;
        for (int p = 0; p < 4; p++) begin
            old_code = code_of(codes_before, p);
            new_code  = code_of(codes, p);
            expected = old_code;
            if (step_enabled && turning[p]) begin
                if (!decision && !hold_up_seen && old_code < 15)
                    expected = old_code + 1;
                else if (decision && !hold_down_seen && old_code > 0)
                    expected = old_code - 1;
            end
            if (new_code != expected) begin
                code_step_failures++;
                if (code_step_failures <= 5)
                    $display("check: phase %0d code %0d -> %0d at %.2f ns, expected %0d",
                             p, old_code, new_code, $realtime, expected);
            end
        end
    end

    // -------------------------------------------------------------------------
    // Overrides
    // -------------------------------------------------------------------------
    // At each phase's rising edge its word is its code stepped by one at most,
    // unless a threshold decision forces full scale or zero, and a threshold
    // decision that is not blanked must force it.
    int   code;
    int   applied;
    logic stepped;
    logic full;
    logic zero;
    logic wrong;

    always @(posedge clk) begin
        #1.0;
        for (int p = 0; p < 4; p++)
            if (phase_clk[p] && !phase_clk[(p + 1) % 4] && modulating) begin
                code    = code_of(codes, p);
                applied = int'(word[4*p +: 4]);
                stepped = (applied >= code - 1) && (applied <= code + 1);
                full    = !above_lower && !blank_low;
                zero    = above_upper && !blank_high && !full;
                wrong   = full ? (applied != 15)
                      : zero ? (applied != 0)
                      : !stepped;
                if (wrong) begin
                    override_failures++;
                    if (override_failures <= 5)
                        $display("check: phase %0d word %0d with code %0d, below_lower %0b, above_upper %0b at %.2f ns",
                                 p, applied, code, !above_lower, above_upper, $realtime);
                end
            end
    end

    // -------------------------------------------------------------------------
    // Clamp enables
    // -------------------------------------------------------------------------
    // Neither branch during calibration or old_code READY, and never a branch
    // whose side is blanked.
    always @(negedge clk or posedge clk) begin
        #0.2;
        if ((source_en && (cal || !ready || blank_low)) || (sink_en && (cal || !ready || blank_high))) begin
            clamp_failures++;
            if (clamp_failures <= 5)
                $display("check: clamp source %0b sink %0b with cal %0b ready %0b blank_low %0b blank_high %0b at %.2f ns",
                         source_en, sink_en, cal, ready, blank_low, blank_high, $realtime);
        end
    end

    // -------------------------------------------------------------------------
    // Phase clock order
    // -------------------------------------------------------------------------
    // Each phase is high for two master periods in four, and rises one master
    // period new_code the phase old_code it.
    real rose [4];
    real fell [4];
    int  rises = 0;

    initial
        for (int p = 0; p < 4; p++) begin
            rose[p] = -1.0;
            fell[p] = -1.0;
        end

    for (genvar p = 0; p < 4; p++) begin : order
        always @(posedge phase_clk[p]) begin
            if (rises > 0 && ($realtime - rose[(p + 3) % 4] - PERIOD > 0.01 || $realtime - rose[(p + 3) % 4] - PERIOD < -0.01))
                phase_order_failures++;
            if (rose[p] >= 0.0 && ($realtime - rose[p] - 4.0 * PERIOD > 0.01 || $realtime - rose[p] - 4.0 * PERIOD < -0.01))
                phase_order_failures++;
            rose[p] = $realtime;
            rises++;
        end

        always @(negedge phase_clk[p]) begin
            if (rose[p] >= 0.0 && ($realtime - rose[p] - 2.0 * PERIOD > 0.01 || $realtime - rose[p] - 2.0 * PERIOD < -0.01))
                phase_order_failures++;
            fell[p] = $realtime;
        end
    end

    // -------------------------------------------------------------------------
    // Report
    // -------------------------------------------------------------------------
    // READY must have risen by the end of every run
    int ready_failures;

    final begin
        ready_failures = (ready === 1'b1) ? 0 : 1;
        $display("check_failures = %0d code_step = %0d override = %0d clamp = %0d phase_order = %0d ready = %0d",
                 code_step_failures + override_failures + clamp_failures + phase_order_failures + ready_failures,
                 code_step_failures, override_failures, clamp_failures, phase_order_failures, ready_failures);
    end

endmodule
