// -----------------------------------------------------------------------------
// override_test.sv  --  words, overrides and blanking against a reference
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module override_test;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------
    localparam int CYCLES       = 4000;
    localparam int BLANK_CYCLES = 4;
    localparam int HOLD_CYCLES  = 8;
    localparam int SEED         = 7;

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------
    logic        clk = 1'b0;
    logic        en;
    logic        above_target = 1'b0;
    logic        above_lower  = 1'b1;
    logic        above_upper  = 1'b0;
    logic [3:0]  phase_clk;
    logic [15:0] word;
    logic [4:0]  trim_target, trim_lower, trim_upper;
    logic        cal, ready, clamp_source_en, clamp_sink_en;

    always #2.5 clk = ~clk;

    // EN falls from unknown just after power-up, as the pin's level clears
    // the controller in silicon.
    initial #0.1 en = 1'b0;

    dcm_controller controller (.*);

    // -------------------------------------------------------------------------
    // Decisions
    // -------------------------------------------------------------------------
    // A random walk of the output level in steps of the window, with
    // occasional jumps across it. While the inputs are shorted the decisions
    // are contradictory, and they stay so until the first falling edge after
    // calibration ends, so nothing may act on them until then.
    int  level  = 0;
    int  seed   = SEED;
    bit  stale  = 1'b0;
    bit  cal_seen_low;

    always @(negedge clk) begin
        cal_seen_low = !cal;
        if (cal) begin
            stale = 1'b1;
        end else if (ready || stale) begin
            if ($urandom(seed) % 16 == 0)
                level = ($urandom(seed) % 2) ? 4 : -4;
            else
                level += int'($urandom(seed) % 3) - 1;
            if (level > 4)
                level = 4;
            if (level < -4)
                level = -4;
        end
        #1.5;
        if (stale && cal_seen_low)
            stale = 1'b0;
        if (stale) begin
            above_target = 1'b1;
            above_lower  = 1'b0;
            above_upper  = 1'b1;
        end else begin
            above_target = level > 0 || (level == 0 && $urandom(seed) % 2);
            above_lower  = level > -2;
            above_upper  = level >= 2;
        end
    end

    // -------------------------------------------------------------------------
    // Reference
    // -------------------------------------------------------------------------
    int          failures = 0;
    int          checked  = 0;
    int          overrides_full = 0;
    int          overrides_zero = 0;
    int          blanked  = 0;
    logic [3:0]  code [4];
    bit          below_history [HOLD_CYCLES];
    bit          above_history [HOLD_CYCLES];
    bit          ready_before   = 1'b0;

    initial
        for (int p = 0; p < 4; p++)
            code[p] = 4'd0;

    task automatic check(input string what, input bit condition);
        if (!condition) begin
            failures++;
            if (failures < 20)
                $display("override: FAIL %s at %0t", what, $time);
        end
    endtask

    // a code does not step against an override whose charge is still landing
    function automatic logic [3:0] step(input logic [3:0] value, input logic above,
                                        input bit hold_down, input bit hold_up);
        if (above)
            return (value == 4'd0 || hold_down) ? value : value - 4'd1;
        return (value == 4'd15 || hold_up) ? value : value + 4'd1;
    endfunction

    // nothing acts on a decision taken with shorted inputs
    always @(clamp_source_en or clamp_sink_en or word or stale)
        if (stale)
            check("stale decision reaches the power stage",
                  !clamp_source_en && !clamp_sink_en && word == '0);

    // Run half a nanosecond after each rising edge, when the flops have
    // settled and the word and decisions of this edge still hold.
    always @(posedge clk) begin
        bit         below;
        bit         above;
        bit         blank_low;
        bit         blank_high;
        bit         hold_low;
        bit         hold_high;
        bit         modulating;
        logic [3:0] expected;
        int         rising;

        #0.5;
        below      = !above_lower;
        above      = above_upper;
        blank_low  = 1'b0;
        blank_high = 1'b0;
        for (int i = 0; i < BLANK_CYCLES; i++) begin
            blank_low  |= above_history[i];
            blank_high |= below_history[i];
        end
        hold_low  = blank_low;
        hold_high = blank_high;
        for (int i = BLANK_CYCLES; i < HOLD_CYCLES; i++)
            hold_high |= below_history[i];
        modulating = ready_before;

        check("clamp source enable", clamp_source_en == (en && ready && !blank_low));
        check("clamp sink enable",   clamp_sink_en   == (en && ready && !blank_high));

        rising = -1;
        for (int p = 0; p < 4; p++)
            if (phase_clk[p] && !phase_clk[(p + 1) % 4])
                rising = p;

        if (rising >= 0 && modulating) begin
            if (below && !blank_low) begin
                expected = 4'd15;
                overrides_full++;
            end else if (above && !blank_high) begin
                expected = 4'd0;
                overrides_zero++;
            end else begin
                expected = step(code[rising], above_target, blank_high, blank_low);
                if ((below && blank_low) || (above && blank_high))
                    blanked++;
            end
            check($sformatf("phase %0d word %0d, expected %0d", rising,
                            word[4*rising +: 4], expected),
                  word[4*rising +: 4] == expected);
            code[rising] = step(code[rising], above_target, hold_high, hold_low);
            checked++;
        end

        for (int i = HOLD_CYCLES - 1; i > 0; i--) begin
            below_history[i] = below_history[i-1];
            above_history[i] = above_history[i-1];
        end
        below_history[0] = ready && below;
        above_history[0] = ready && above;
        ready_before     = ready;
    end

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        repeat (10) @(posedge clk);
        #1.3 en = 1'b1;
        repeat (CYCLES) @(posedge clk);

        check("every case met", overrides_full > 20 && overrides_zero > 20 && blanked > 20);
        $display("override: %0d words checked, %0d full, %0d zero, %0d blanked",
                 checked, overrides_full, overrides_zero, blanked);
        $display("override_failures = %0d", failures);
        $finish;
    end

endmodule
